# pfd: en = 0 did not hold the outputs low

After the reset was rebuilt with an active-high NOR, `en` still entered a NAND2 with the
reset. A low `en` then forced the active-low reset high, which released the flip-flops
instead of clearing them. The disabled instance in `benches/pfd.sp` (tt) reported
`disabled_max_v = 3.6`, the sum of both outputs held high.

The reset gate is now NOR2(rst, enb), so a low `en` asserts the reset of both sides. The same
check now reports a few microvolts at every corner.
