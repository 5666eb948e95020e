# duty: ending a trim decision once the comparator is at rest

The duty bench's trial windows were fixed (20 ns, and 40 ns for a reading equal to the one before and for the first trial of a pass), and they took about 720 of the 800 to 930 ns that a sample simulated. A trial now ends as soon as dutyc has flipped and holds for 1 ns, or once neither the comparator's input difference nor its first-stage output moves towards the other decision, each averaged over a ring period and compared a period apart.

The first version tested both quantities in both directions, with 1 mV/ns on the inputs. Two trials of tt sample 1 then ran for 63 and 75 ns, because the first stage kept creeping towards its rail after a flip. Testing only the direction towards a flip fixed that. In ff sample 5 the chopped trial at code 16 then ended after 7.5 ns at a turning point of the averages, kicked by the chop, while they still moved at 0.7 mV/ns. The input rate is now 0.5 mV/ns and the first trial of each pass cannot end before 15 ns. That sample still keeps code 15 at 800 MHz against the old deck's 16, also with every decision held for 40 ns (doc/notes/outbuf-duty-bench-time.md).

A run of all 18 samples then gave 51.35 % at 800 MHz in tt sample 2 and 51.16 % in ff sample 3, with the chopped code at 16 against 13 and 9 straight. Swapping the inputs flips dutyc for a few ns until the averages move to the new code, and the first chopped trial took that flip as its decision. The first trial of each pass now follows dutyc without ending on a flip, and tt sample 2 came back to codes 13 and 14 at both frequencies (50.06 and 50.40 %).
