* oshspur analog top
.subckt pll vdd vss ref en pump_en preset preset_sel0 preset_sel1 bypass quarter gain0 gain1 gain2 gain3 band0 band1 band2 band3 n0 n1 n2 n3 n4
+ tap0_0 tap0_1 tap0_2 tap0_3 tap1_0 tap1_1 tap1_2 tap1_3 tap2_0 tap2_1 tap2_2 tap2_3 tap3_0 tap3_1 tap3_2 tap3_3
+ sel0_0 sel0_1 sel1_0 sel1_1 sel2_0 sel2_1 sel3_0 sel3_1 trim0 trim1 trim2 trim3 trim4 chop clk_out dutyc vctrl fb

* BIAS AND PRESETS
xbias vdd vss en ibn0 ibn1 ibp0 ibvco vpre vlo vhi bias

* DETECTOR
xpfd vdd vss ref fb pump_en up upb dn dnb pfd

* BOOSTER
xconv vdd vss ibp0 ibn1 up_s up_sb dn_s dn_sb csreset chreset share f1 f2 kref kup kdn booster_conv
xseq vdd vss up dn fire bypass up4 dn4 up_s up_sb dn_s dn_sb csreset chreset share f1 f2 kref kup kdn booster_seq
CWCHR chreset vss 4f $ 30 um of met1 to three converters
CWSHR share vss 4f $ 30 um of met1 to three converters
CWCSR csreset vss 4f $ 30 um of met1 to three converters
CWF1 f1 vss 4f $ 30 um of met1 to the ramp and three comparators
CWF2 f2 vss 4f $ 30 um of met1 to three comparators and two gates
xfire vdd vss ph0 ph2 ph4 ph6 cnt0 cnt1 cnt2 cnt3
+ tap0_0 tap0_1 tap0_2 tap0_3 tap1_0 tap1_1 tap1_2 tap1_3 tap2_0 tap2_1 tap2_2 tap2_3 tap3_0 tap3_1 tap3_2 tap3_3
+ sel0_0 sel0_1 sel1_0 sel1_1 sel2_0 sel2_1 sel3_0 sel3_1 fire booster_fire

* PUMP AND FILTER
xcp vdd vss up4 dn4 pump_en quarter gain0 gain1 gain2 gain3 vctrl ibn0 cp
xlpf vdd vss vctrl vpre vlo vhi preset preset_sel0 preset_sel1 lpf

* OSCILLATOR AND DIVIDER
xvco vdd vss vctrl band0 band1 band2 band3 ibvco ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck0 ck4 vco
xdiv vdd vss ph0 n0 n1 n2 n3 n4 en fb cnt0 cnt1 cnt2 cnt3 fbdiv

* OUTPUT
xout vdd vss ck0 ck4 trim0 trim1 trim2 trim3 trim4 chop clk_out dutyc outbuf

* WIRE LOADS
* Estimates for a floorplan of about 300 x 250 um with the ring beside the divider and
* the booster between the detector and the pump, at about 0.2 fF per um of met2.
CWUP up vss 8f $ 40 um, detector to converters
CWUPB upb vss 8f $ 40 um
CWDN dn vss 8f $ 40 um
CWDNB dnb vss 8f $ 40 um
CWUP4 up4 vss 10f $ 50 um, converters to pump
CWDN4 dn4 vss 10f $ 50 um
CWFIRE fire vss 16f $ 80 um, timing to converters
CWFB fb vss 20f $ 100 um, divider to detector
CWCNT0 cnt0 vss 8f $ 40 um, divider to timing
CWCNT1 cnt1 vss 8f
CWCNT2 cnt2 vss 8f
CWCNT3 cnt3 vss 8f
CWPH0 ph0 vss 10f $ 50 um, ring to divider and timing
CWPH1 ph1 vss 4f $ 20 um, dummy load only
CWPH2 ph2 vss 8f $ 40 um, ring to timing
CWPH3 ph3 vss 4f
CWPH4 ph4 vss 8f $ 40 um, ring to timing
CWCK0 ck0 vss 8f $ 40 um, output restore to the buffer
CWCK4 ck4 vss 8f $ 40 um
CWPH5 ph5 vss 4f
CWPH6 ph6 vss 8f $ 40 um, ring to timing
CWPH7 ph7 vss 4f
CWVCTRL vctrl vss 20f $ 100 um, pump and filter to ring
CWIBVCO ibvco vss 20f $ 100 um, bias to ring
CWIBN0 ibn0 vss 15f $ 75 um, bias to pump
CWIBN1 ibn1 vss 15f $ 75 um, bias to converters
CWIBP0 ibp0 vss 15f
CWVPRE vpre vss 15f $ 75 um, bias to filter
CWVLO vlo vss 15f $ 75 um, bias to filter
CWVHI vhi vss 15f
CWCLK clk_out vss 10f $ 50 um, to the pin
.ends pll
