# Loop bench: reference placed from a timing run

The whole top starts its ring from the metastable operating point, so the time of the first feedback edge depends on the numerical history of the first few nanoseconds. A diagnostic run of the in-lock deck with vctrl rounded to four digits (0.9323 V against 0.93227 V) put fb 0.59 ns after the reference edge, where the bench run with the full value had fb 10 ps before it.

The benches therefore place the reference from a timing run of exactly the same deck (same preset vctrl to six digits, same codes) with the pump and reference held off, and print the phase error at the first reference edge of the real run (`first_error_ps`) so that a lost alignment shows. The breakpoints of the pump enable and the reference come after the ring has started, and both bench runs at tt repeated the timing run's fb edge to within 15 ps.

Run: `python3 benches/inlock.py --corner tt` and a copy of its deck with the rounded vctrl, build/run/loop/diag.

The separate timing run has since been replaced by stops in the deck itself, which place the pump and the reference from the same run's feedback edges (doc/notes/loop-release-in-deck.md).
