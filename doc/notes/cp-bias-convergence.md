# cp: false operating point through the reference resistors

With an ideal 10 uA source into `ibn`, the operating point of `benches/cp.sp` (tt) settled at
vbn = 272 V and ibn = -1.2 V, and the sink current read zero. The xhigh_po body term falls
with the voltage across it and turns negative at tens of volts. A level-shift resistor that is
fed by a current source at both ends (XRN, XRP) therefore has a second, false solution.

What we tried first:

- Feeding `ibn` from a PMOS mirror, as the bias cell does. This fixed tt, but ss still settled
  at vbn = 183 V and vbp = -172 V with the full pump current off.
- Anti-parallel long diodes across each resistor. The negative resistance absorbed whatever
  current the clamp carried, and the DC sweep flipped between the true and the false solution.
- A MOS in triode as the level shift. The NMOS gave either 0.04 V or 1 V of shift for a 6x
  change in width, and the PMOS with its gate at vss barely conducted.

Fix: both references are now low-voltage cascode mirrors with no resistor. The mirror gate is
the drain of the input cascode, and each cascode gate (vcn, vcp) comes from a long diode whose
source is on a rail. vcn is fed through an uncascoded mirror pair from `ibn`, because a feed
through the cascoded PMOS reference would need vcn to be up already and had a dead state.
`python3 tools/check_netlist.py --corner C` now also starts the pump alone from a stand-in
mirror and finds every node inside the rails at tt, ss and ff.
