# booster_conv layout: contact rows off the 5 nm grid

The first clean-looking placement of the guard rings failed licon.2 in both decks (26 places, 0.165 um between contacts). The contact rows were centred in their tap strip, so the first contact often fell on a 2.5 nm position, and each contact was then rounded to the 5 nm grid on its own. Neighbours rounded in opposite directions.

The row's first position is now put on the grid before the pitch is added, so every gap is exactly 0.17 um. The same helper places the diffusion, tap and mcon rows, which all pass since.
