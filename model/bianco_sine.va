// bianco-sine oscillator model

`include "constants.vams"
`include "disciplines.vams"

module bianco_sine_model(vref, out, z, n, ctl, pk, vss);
    inout vref, out, z, n, ctl, pk, vss;
    electrical vref, out, z, n, ctl, pk, vss;
    electrical lag, pole;
    electrical tap5, tap4, tap3, tap2, tap1, tap0;

    // R1 as a Thevenin pair from vref, rppd values at tmeas
    parameter real r1a = 97.8e3 from (0:inf);
    parameter real r1b = 440e3 from (0:inf);

    // trim bank: rppd fixed part and segments at tmeas, one switch's resistance
    parameter real r2fixed = 44.0e3 from (0:inf);
    parameter real r2seg0 = 1.587e3 from [0:inf);
    parameter real r2seg1 = 3.174e3 from [0:inf);
    parameter real r2seg2 = 6.348e3 from [0:inf);
    parameter real r2seg3 = 12.696e3 from [0:inf);
    parameter real r2seg4 = 25.392e3 from [0:inf);
    parameter real r2seg5 = 50.784e3 from [0:inf);
    parameter real ron = 60 from [0:inf);
    parameter real code = 22 from [0:63];

    // trim bank capacitance: one closed switch, one terminal of an open switch,
    // and the rppd of the segments per ohm, half of each segment at either end
    parameter real con = 0 from [0:inf);
    parameter real coff = 0 from [0:inf);
    parameter real cohm = 0 from [0:inf);

    // rppd temperature coefficients, about 27 C
    parameter real tc1 = 170e-6;
    parameter real tc2 = 0.4e-6;
    parameter real tmeas = 27;
    parameter real celsius = 27;

    // C1, C2 and the parasitic capacitance at z, n and out
    parameter real c1 = 20e-12 from (0:inf);
    parameter real c2 = 20e-12 from (0:inf);
    parameter real cz = 0 from [0:inf);
    parameter real cn = 0 from [0:inf);
    parameter real cout = 0 from [0:inf);

    // transconductor: gm, its phase at fphase and the output conductance at z,
    // each a cubic in ctl - 1.5 V, and the input swing at which the current limits
    parameter real gm0 = 35e-6;
    parameter real gm1 = 25e-6;
    parameter real gm2 = 0;
    parameter real gm3 = 0;
    parameter real phase0 = 0;
    parameter real phase1 = 0;
    parameter real phase2 = 0;
    parameter real phase3 = 0;
    parameter real gout0 = 0;
    parameter real gout1 = 0;
    parameter real gout2 = 0;
    parameter real gout3 = 0;
    parameter real vlim = 0.3 from (0:inf);
    parameter real fphase = 100e3 from (0:inf);

    // buffer: closed-loop gain and phase at fphase, output resistance
    parameter real bgain = 1 from (0:inf);
    parameter real bphase = 0 from (-90:0];
    parameter real rout = 25 from (0:inf);

    // amplitude loop: follower peak detector with replica, PI integrator
    parameter real chold = 12.5e-12 from (0:inf);
    parameter real ibleed = 25e-9 from (0:inf);
    parameter real slope = 1.3 from (0:inf);
    parameter real replica = 8 from (1:inf);
    parameter real taui = 1.26e-3 from (0:inf);
    parameter real tauz = 0.2e-3 from [0:inf);
    parameter real ctlmin = 0.5;
    parameter real ctlmax = 2.5;

    real scale, ratio, vmid, nvt, error, level, x, gm, phase, gout, taugm, taubuf;
    real bit0, bit1, bit2, bit3, bit4, bit5;
    real rs0, rs1, rs2, rs3, rs4, rs5, cs0, cs1, cs2, cs3, cs4, cs5;

    analog begin
        // rppd at the model's temperature
        scale = (1 + tc1*(celsius - 27) + tc2*(celsius - 27)*(celsius - 27))
              / (1 + tc1*(tmeas - 27) + tc2*(tmeas - 27)*(tmeas - 27));
        ratio = r1b/(r1a + r1b);
        vmid = ratio*V(vref, vss);

        // R2 from the code, a 1 opens a switch and puts its segment in series
        bit0 = floor(code) - 2*floor(code/2);
        bit1 = floor(code/2) - 2*floor(code/4);
        bit2 = floor(code/4) - 2*floor(code/8);
        bit3 = floor(code/8) - 2*floor(code/16);
        bit4 = floor(code/16) - 2*floor(code/32);
        bit5 = floor(code/32) - 2*floor(code/64);
        rs0 = bit0 > 0.5 ? r2seg0*scale : ron;
        rs1 = bit1 > 0.5 ? r2seg1*scale : ron;
        rs2 = bit2 > 0.5 ? r2seg2*scale : ron;
        rs3 = bit3 > 0.5 ? r2seg3*scale : ron;
        rs4 = bit4 > 0.5 ? r2seg4*scale : ron;
        rs5 = bit5 > 0.5 ? r2seg5*scale : ron;

        // switch capacitance on each of its two taps
        cs0 = bit0 > 0.5 ? coff : con/2;
        cs1 = bit1 > 0.5 ? coff : con/2;
        cs2 = bit2 > 0.5 ? coff : con/2;
        cs3 = bit3 > 0.5 ? coff : con/2;
        cs4 = bit4 > 0.5 ? coff : con/2;
        cs5 = bit5 > 0.5 ? coff : con/2;

        // passive network
        I(vref, z) <+ V(vref, z)/(r1a*scale);
        I(z, vss) <+ V(z, vss)/(r1b*scale);
        I(z, n) <+ ddt(c1*V(z, n));
        I(n, vss) <+ ddt(c2*V(n, vss));

        // trim bank as its fixed part and six segments from n to out, largest at n
        I(n, tap5) <+ V(n, tap5)/(r2fixed*scale);
        I(tap5, tap4) <+ V(tap5, tap4)/rs5;
        I(tap4, tap3) <+ V(tap4, tap3)/rs4;
        I(tap3, tap2) <+ V(tap3, tap2)/rs3;
        I(tap2, tap1) <+ V(tap2, tap1)/rs2;
        I(tap1, tap0) <+ V(tap1, tap0)/rs1;
        I(tap0, out) <+ V(tap0, out)/rs0;
        I(n, vss) <+ ddt(cohm*r2fixed/2*V(n, vss));
        I(tap5, vss) <+ ddt((cohm*(r2fixed + r2seg5)/2 + cs5)*V(tap5, vss));
        I(tap4, vss) <+ ddt((cohm*(r2seg5 + r2seg4)/2 + cs5 + cs4)*V(tap4, vss));
        I(tap3, vss) <+ ddt((cohm*(r2seg4 + r2seg3)/2 + cs4 + cs3)*V(tap3, vss));
        I(tap2, vss) <+ ddt((cohm*(r2seg3 + r2seg2)/2 + cs3 + cs2)*V(tap2, vss));
        I(tap1, vss) <+ ddt((cohm*(r2seg2 + r2seg1)/2 + cs2 + cs1)*V(tap1, vss));
        I(tap0, vss) <+ ddt((cohm*(r2seg1 + r2seg0)/2 + cs1 + cs0)*V(tap0, vss));
        I(out, vss) <+ ddt((cohm*r2seg0/2 + cs0)*V(out, vss));
        I(z, vss) <+ ddt(cz*V(z, vss));
        I(n, vss) <+ ddt(cn*V(n, vss));
        I(out, vss) <+ ddt(cout*V(out, vss));

        // gm control: integrator state plus the PI zero, held inside the control range
        nvt = slope*`P_K*(celsius + `P_CELSIUS0)/`P_Q;
        error = V(pk, vss) - (V(vref, vss) - nvt*ln(replica));
        level = min(max(V(ctl, vss) - tauz/taui*error, ctlmin), ctlmax);
        x = level - 1.5;
        gm = gm0 + x*(gm1 + x*(gm2 + x*gm3));
        phase = phase0 + x*(phase1 + x*(phase2 + x*phase3));
        gout = gout0 + x*(gout1 + x*(gout2 + x*gout3));

        // transconductor, its lag as one pole with the measured phase at fphase
        taugm = tan(-phase*`M_PI/180)/(2*`M_PI*fphase);
        I(lag, vss) <+ V(lag, vss) - V(out, n);
        I(lag, vss) <+ ddt(taugm*V(lag, vss));
        I(vss, z) <+ gm*vlim*tanh(V(lag, vss)/vlim);
        I(z, vss) <+ gout*(V(z, vss) - vmid);

        // buffer, its lag as one pole with the measured phase at fphase
        taubuf = tan(-bphase*`M_PI/180)/(2*`M_PI*fphase);
        I(pole, vss) <+ V(pole, vss) - bgain*(V(z, vss) - vmid);
        I(pole, vss) <+ ddt(taubuf*V(pole, vss));
        I(out, vss) <+ (V(out, vss) - vmid - V(pole, vss))/rout;

        // peak detector: weak-inversion follower against its bleed
        I(vss, pk) <+ ibleed*(limexp((V(out, vss) - V(pk, vss))/nvt) - 1);
        I(pk, vss) <+ ddt(chold*V(pk, vss));

        // integrator
        I(ctl, vss) <+ ddt(taui*V(ctl, vss));
        I(ctl, vss) <+ error;
    end
endmodule
