// ----------------------------------------------------------------------------
// fg_mirror_p.va   pFET FG mirror, input current to output current
// ----------------------------------------------------------------------------

// The ports are the cell's, in its order, so an instance can stand in for
// the subcircuit in run mode. Only VDD, IN and OUT carry current. The charges
// are those of the programmed mirror (both set for 10 nA through the
// programmers), so an instance takes no parameter. The cards of
// cells/fg_mirror_p_map.lib, one section a corner, are fitted by
// kobfgsizer.veriloga to the benches' data of the extracted cell.
//
// IN is a diode to VDD whose voltage is the CG level of the transfer bench,
// so a current sink on IN sets the input current. Outside the fitted input
// range of 1 nA to 100 nA the map goes on with its end slope, and so does the
// input branch below 1 nA, while above 100 nA its current rises only
// linearly with the voltage. Outside 0.8 V to 2.5 V the output terms hold
// their end values, and the output current falls to zero within a few tens
// of millivolts of VDD. None of these extensions is fitted.

`include "disciplines.vams"

module fg_mirror_p_map(VDD, VSS, VTUN, CASP, PROG_DI, PROG_DO, RUN, RUN_B, VMID, CG, IN, OUT);
    inout VDD, VSS, VTUN, CASP, PROG_DI, PROG_DO, RUN, RUN_B, VMID, CG, IN, OUT;
    electrical VDD, VSS, VTUN, CASP, PROG_DI, PROG_DO, RUN, RUN_B, VMID, CG, IN, OUT;

    // input: ln(I_in / 10 nA), a quintic in s = V(VDD, IN) - vsg over slo to shi
    parameter real vsg = 1.65;
    parameter real k0 = 0.0;
    parameter real k1 = 30.0;
    parameter real k2 = 0.0;
    parameter real k3 = 0.0;
    parameter real k4 = 0.0;
    parameter real k5 = 0.0;
    parameter real slo = -0.2;
    parameter real shi = 0.2;

    // map: ln(I_out / 10 nA), a quintic in x = ln(I_in / 10 nA) over xlo to xhi
    parameter real m0 = 0.0;
    parameter real m1 = 1.0;
    parameter real m2 = 0.0;
    parameter real m3 = 0.0;
    parameter real m4 = 0.0;
    parameter real m5 = 0.0;
    parameter real xlo = -2.302585093;
    parameter real xhi = 2.302585093;

    // output: ln(I / I(1.65 V)) against u = V(OUT) - 1.65 V near 100 nA
    parameter real o1 = 0.0;
    parameter real o2 = 0.0;
    parameter real o3 = 0.0;
    parameter real umax = 0.85;

    // compliance near VDD
    parameter real vknee = 0.02 from (0:inf);

    real s, sc, slope, x, xc, map, u, current;

    analog begin
        // input branch, continued with its end slope
        s = V(VDD, IN) - vsg;
        sc = min(max(s, slo), shi);
        x = k0 + sc * (k1 + sc * (k2 + sc * (k3 + sc * (k4 + sc * k5))));
        slope = k1 + sc * (2 * k2 + sc * (3 * k3 + sc * (4 * k4 + sc * 5 * k5)));

        // Above shi the input current goes on linearly instead, because an
        // exponential there keeps Newton from the operating point when it
        // starts with IN at ground.
        if (s > shi)
            x = x + ln(1 + slope * (s - sc));
        else
            x = x + slope * (s - sc);
        I(VDD, IN) <+ 10e-9 * exp(x);

        // map, continued with its end slope
        xc = min(max(x, xlo), xhi);
        map = m0 + xc * (m1 + xc * (m2 + xc * (m3 + xc * (m4 + xc * m5))))
              + (m1 + xc * (2 * m2 + xc * (3 * m3 + xc * (4 * m4 + xc * 5 * m5)))) * (x - xc);

        // output terms
        u = min(max(V(OUT, VSS) - 1.65, -umax), umax);
        current = 10e-9 * exp(map + o1 * u + o2 * u * u + o3 * u * u * u)
                  * (1 - exp(-max(V(VDD, OUT), 0) / vknee));

        I(VDD, OUT) <+ current;
    end
endmodule
