// Behavioural model of the 57 to 64 GHz two-stage LNA, with its test-mode detector.
`include "constants.vams"
`include "disciplines.vams"

module lna(rfin, outp, outn, te, det, detref);
    inout rfin, outp, outn, te, det, detref;
    electrical rfin, outp, outn, te, det, detref;
    electrical source, series, base, tank1, input2, control2, tank2, secp, secn;

    // INPUT NETWORK
    parameter real cpad = 42f from [0:inf);        // pad with the core at rfin
    parameter real rin = 35 from (0:inf);          // real part of Zin, mostly gm*Le/Cpi
    parameter real lin = 280p from (0:inf);
    parameter real cin = 32f from (0:inf);

    // STAGE ONE
    parameter real gm1 = 40m from (0:inf);         // from the base voltage across cin
    parameter real imax1 = 8m from (0:inf);        // large-signal limit, fitted at one drive
    parameter real g1 = 0 from [0:inf);
    parameter real l1 = 55p from (0:inf);
    parameter real c1 = 20f from (0:inf);
    parameter real rx2 = 12 from (0:inf);          // stage-two input, Cc in series with Q3
    parameter real cx2 = 120f from (0:inf);

    // STAGE TWO
    parameter real gm2 = 64m from (0:inf);         // from the stage-one tank voltage
    parameter real imax2 = 8m from (0:inf);        // large-signal limit, fitted at one drive
    parameter real g2 = 0 from [0:inf);
    parameter real l2 = 50p from (0:inf);
    parameter real c2 = 117f from (0:inf);

    // BALUN
    parameter real turns = 2 from (0:inf);
    parameter real rs = 60 from [0:inf);           // series loss of the whole secondary
    parameter real ls = 60p from [0:inf);          // leakage, referred to the whole secondary

    // EQUIVALENT NOISE
    parameter real en1 = 0 from [0:inf);           // V^2/Hz, series with the input
    parameter real ib1 = 0 from [0:inf);           // A^2/Hz, across cin
    parameter real ic1 = 0 from [0:inf);           // A^2/Hz, into the stage-one tank
    parameter real en2 = 0 from [0:inf);           // V^2/Hz, series with the stage-two input

    // DETECTOR
    parameter real kdet = 0.43 from (0:inf);       // output swing a side to base swing, with the law
    parameter real idet0 = 24u from [0:inf);       // pair current with no tone, te at te0
    parameter real te0 = 1.5 from (0:inf);
    parameter real rdet = 12k from (0:inf);
    parameter real cdet = 40f from [0:inf);

    branch (tank1) coil1;
    branch (tank2) coil2;
    branch (secp, outp) leakp;
    branch (secn, outn) leakn;

    real drive1, drive2, enable;

    analog begin
        // INPUT NETWORK
        I(rfin) <+ cpad*ddt(V(rfin));
        V(rfin, source) <+ white_noise(en1, "stage1_series");
        I(source, series) <+ V(source, series)/rin;
        V(series, base) <+ lin*ddt(I(series, base));
        I(base) <+ cin*ddt(V(base));
        I(base) <+ white_noise(ib1, "stage1_base");

        // STAGE ONE
        drive1 = imax1*tanh(gm1*V(base)/imax1);
        I(tank1) <+ drive1;
        I(tank1) <+ white_noise(ic1, "stage1_collector");
        I(tank1) <+ g1*V(tank1) + c1*ddt(V(tank1));
        V(coil1) <+ l1*ddt(I(coil1));
        I(tank1, input2) <+ V(tank1, input2)/rx2;
        I(input2) <+ cx2*ddt(V(input2));

        // STAGE TWO
        V(control2, tank1) <+ white_noise(en2, "stage2_series");
        drive2 = imax2*tanh(gm2*V(control2)/imax2);
        I(tank2) <+ drive2;
        I(tank2) <+ g2*V(tank2) + c2*ddt(V(tank2));
        V(coil2) <+ l2*ddt(I(coil2));

        // BALUN
        // Ideal 1:turns with the centre tap at ground; each half carries half the loss and leakage.
        V(secp) <+ 0.5*turns*V(tank2);
        V(secn) <+ -0.5*turns*V(tank2);
        V(leakp) <+ 0.5*rs*I(leakp) + 0.5*ls*ddt(I(leakp));
        V(leakn) <+ 0.5*rs*I(leakn) + 0.5*ls*ddt(I(leakn));
        V(leakp) <+ white_noise(2*`P_K*$temperature*rs, "balun_loss");
        V(leakn) <+ white_noise(2*`P_K*$temperature*rs, "balun_loss");
        I(tank2) <+ 0.5*turns*(I(leakp) - I(leakn));

        // DETECTOR
        enable = max(V(te), 0)/te0;
        I(te, det) <+ V(te, det)/rdet;
        I(det) <+ cdet*ddt(V(det));
        I(det) <+ 0.5*idet0*enable*(limexp(kdet*V(outp)/$vt) + limexp(kdet*V(outn)/$vt));
        I(te, detref) <+ V(te, detref)/rdet;
        I(detref) <+ cdet*ddt(V(detref));
        I(detref) <+ idet0*enable;
    end
endmodule
