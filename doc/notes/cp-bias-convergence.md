# cp: false operating point through the reference resistors

With an ideal 10 uA source into `ibn`, the operating point of `benches/cp.sp` (tt) settled at
vbn = 272 V and ibn = -1.2 V, and the sink current read zero. The xhigh_po body term falls
with the voltage across it and turns negative at tens of volts. A level-shift resistor that is
fed by a current source at both ends (XRN, XRP) therefore has a second, false solution.

What we tried:

- Feeding `ibn` from a PMOS mirror, as the bias cell does. This fixed tt, but ss still settled
  at vbn = 183 V and vbp = -172 V with the full pump current off.
- Anti-parallel long diodes across each resistor. This did not help, because the negative
  resistance absorbs whatever current the clamp carries. The DC sweep then flipped between
  the true and the false solution from one point to the next.
- A MOS in triode as the level shift. The NMOS gave either 0.04 V or 1 V of shift for a 6x
  change in width, and the PMOS with its gate at vss barely conducted, so the pump lost its
  source current.

The cell is back on the poly resistors, which give the right point at tt. The problem is still
open. The next step is to remove the two-ended resistor, either with a separate cascode bias
branch that has one end on a rail or with a self-cascode that needs no level shift at all.
