// Ring and feedback divider as one phase integrator at the feedback rate, over the fitted band map.
`include "disciplines.vams"
`include "constants.vams"

module oshspur_ring(vctrl, band0, band1, band2, band3, fire_en, p, fb, fire);
    input vctrl, band0, band1, band2, band3, fire_en;
    inout p;
    output fb, fire;
    electrical vctrl, band0, band1, band2, band3, fire_en, p, fb, fire;

    // BAND MAP, MID-WINDOW FREQUENCY IN MHZ AND KVCO/F QUADRATIC IN VCTRL
    parameter real f0 = 400.0;
    parameter real f1 = 440.0;
    parameter real f2 = 480.0;
    parameter real f3 = 520.0;
    parameter real f4 = 560.0;
    parameter real f5 = 600.0;
    parameter real f6 = 640.0;
    parameter real f7 = 680.0;
    parameter real f8 = 720.0;
    parameter real f9 = 760.0;
    parameter real f10 = 800.0;
    parameter real f11 = 840.0;
    parameter real f12 = 880.0;
    parameter real f13 = 920.0;
    parameter real f14 = 960.0;
    parameter real f15 = 1000.0;
    parameter real k10 = 0.25;  // first-order term per volt, k10 + k11 * band + k12 * band^2
    parameter real k11 = 0.0;
    parameter real k12 = 0.0;
    parameter real k20 = 0.0;  // second-order term per volt squared, the same form
    parameter real k21 = 0.0;
    parameter real k22 = 0.0;
    parameter real vmid = 0.9;
    parameter real ulow = -0.7;  // fitted span of vctrl - vmid
    parameter real uhigh = 0.7;
    parameter real f_floor = 50.0;

    // DIVIDER AND FIRINGS, IN REFERENCE CYCLES
    parameter real n = 14.0;
    parameter real f_ref = 50e6;  // p counts feedback cycles less reference cycles
    parameter real fb_width = 0.0714;
    parameter real fire_offset = 0.1;
    parameter real fire_width = 0.1428;
    parameter real vdd = 1.8;
    parameter real t_edge = 30e-12;  // 10 to 90 % of fb and fire
    parameter real t_land = 2e-12;  // span after each rising edge in which a time point lands
    parameter real t_stride = 500e-12;  // longest step, the transient's own limit
    parameter integer edge_steps = 1;  // 0 leaves the time step to the solver, for transistor loads

    real b, u, uc, f_band, k1, k2, f_vco, w, theta, xn, yn, a, level, co, so, xr, yr, c2, s2, c4, s4;
    real cycle, quarter, ahead;

    analog begin
        // BAND CODE
        b = (V(band0) > vdd/2 ? 1.0 : 0.0) + (V(band1) > vdd/2 ? 2.0 : 0.0)
          + (V(band2) > vdd/2 ? 4.0 : 0.0) + (V(band3) > vdd/2 ? 8.0 : 0.0);

        // FREQUENCY
        // Outside the fitted span the map is carried on along its end slope.
        f_band = (b < 0.5) ? f0 : (b < 1.5) ? f1 : (b < 2.5) ? f2 : (b < 3.5) ? f3 : (b < 4.5) ? f4 : (b < 5.5) ? f5 : (b < 6.5) ? f6 : (b < 7.5) ? f7 : (b < 8.5) ? f8 : (b < 9.5) ? f9 : (b < 10.5) ? f10 : (b < 11.5) ? f11 : (b < 12.5) ? f12 : (b < 13.5) ? f13 : (b < 14.5) ? f14 : f15;
        k1 = k10 + b*(k11 + b*k12);
        k2 = k20 + b*(k21 + b*k22);
        u = V(vctrl) - vmid;
        uc = min(max(u, ulow), uhigh);
        f_vco = f_band * (1 + uc*(k1 + uc*k2) + (u - uc)*(k1 + 2*uc*k2));
        f_vco = 1e6 * max(f_vco, f_floor);
        w = `M_TWO_PI * f_vco / n;

        // PHASE
        // The state is the feedback phase less that of an ideal reference, so it stays
        // small in lock and the solver's relative tolerance does not blur it.
        I(p) <+ 1e-9 * (ddt(V(p)) - (f_vco/n - f_ref) + 1e-6*V(p));
        theta = `M_TWO_PI * (V(p) + f_ref * $abstime);
        xn = cos(theta);
        yn = sin(theta);

        // FEEDBACK EDGE AT PHASE 0
        // Each output is high on an arc of the phase circle, and the arc's distance from its
        // ends is scaled to radians so that t_edge sets the transition time.
        a = `M_PI * fb_width;
        level = (xn*cos(a) + yn*sin(a) - cos(a)) / sin(a);
        V(fb) <+ 0.5*vdd*(1 + tanh(level * 2.2 / (t_edge * w)));

        // FOUR FIRINGS A CYCLE FROM FIRE_OFFSET ON
        // fire_en low holds fire low, which spares the solver the edges while the booster is idle.
        co = cos(`M_TWO_PI * fire_offset);
        so = sin(`M_TWO_PI * fire_offset);
        xr = xn*co + yn*so;
        yr = yn*co - xn*so;
        c2 = xr*xr - yr*yr;
        s2 = 2*xr*yr;
        c4 = c2*c2 - s2*s2;
        s4 = 2*c2*s2;
        a = 4 * `M_PI * fire_width;
        level = (c4*cos(a) + s4*sin(a) - cos(a)) / sin(a);
        V(fire) <+ (V(fire_en) > vdd/2 ? 0.5*vdd*(1 + tanh(level * 2.2 / (t_edge * 4 * w))) : 0.0);

        // TIME STEP AT THE RISING EDGES
        // The adc_bridge sees an edge only at a time point, and the solver stepped over whole
        // edges in 80 to 120 ps, so the detector saw fb up to 60 ps late. Each step is bounded so
        // that the solver arrives t_land/2 after the next rising edge of fb or fire, in equal
        // strides of at most t_stride, as the phase and the present frequency place the edge.
        // The bound must not shrink on the way, because the solver rejects a step whose bound
        // afterwards is much shorter and then comes back by doubling from that short step.
        cycle = V(p) + f_ref * $abstime;
        cycle = cycle - floor(cycle);
        ahead = (1 - cycle) * n / f_vco;
        if (V(fire_en) > vdd/2) begin
            quarter = 4 * (cycle - fire_offset);
            quarter = quarter - floor(quarter);
            ahead = min(ahead, (1 - quarter) * n / (4 * f_vco));
        end
        ahead = ahead + t_land / 2;
        // OpenVAF crashes on ceil(), so -floor(-x) stands in for it.
        if (edge_steps == 0)
            $bound_step(1.0);
        else
            $bound_step(ahead / max(-floor(1e-6 - ahead / t_stride), 1.0));
    end
endmodule
