# bias: current times R1 drifted with temperature and process

The first summed reference gave ibn0 times a 26 kohm xhigh_po replica of 252 mV at -40 C and 328 mV at 125 C at tt (+26 %). The CTAT transistor (XMN3, 4 um at 5 uA) ran near its zero-temperature-coefficient point, so XMN3 became 32 um (weak inversion) with about 3 uA PTAT and 7 uA CTAT.

Those figures were taken before xhigh_po_temp existed. With it applied, and with the headroom and start-up fixes of bias-headroom.md and bias-startup-cold.md, the product still spread from 269 to 302 mV over the corners and their opposite temperature ends. Two causes were found:

- The PTAT core (K = 4) ran in moderate inversion, where its current goes as 1/R squared rather than 1/R, so the resistor corner leaked into the product. XMN1 and XMN2 now have four times the width (weak inversion), and the spread fell to 249 to 268 mV.
- The PTAT share was too large, and the product rose by 2 to 3 % from -40 to 125 C. The PTAT summing device XMPS1 is now 3 x 3.4 um against 4 x 4 um for the CTAT side.

The product now lies within 2.9 % of its design value of 254 mV at every corner and at the opposite end of its temperature range (figure bias.ir1_err_pct, `python3 benches/bias.py --corner C`, schematic). The largest errors are ss at -40 C (low) and ff at -40 C (high), so the rest is a process term that no single ratio removes.
