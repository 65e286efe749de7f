// Limiter model
`include "disciplines.vams"

module nh_limiter(vrect, vref, rdy, vss);
  inout vrect, vref, rdy, vss;
  electrical vrect, vref, rdy, vss;
  electrical hd, up, is, cu;

  // fine loop
  parameter real kclamp = 3.08 from (0:inf);
  parameter real rfine = 20.0 from (0:inf);
  parameter real wfine = 1e-3 from (0:inf);
  // coarse clamp: stall level at 1 mA and its slope in ln(I), growth
  parameter real vbase = 0.85;
  parameter real nbase = 0.08 from [0:inf);
  parameter real tgrow = 1.5e-6 from (0:inf);
  parameter real agrow = 0.35;
  parameter real useed = 10e-3 from (0:inf);
  parameter real vcoarse = 1.6;
  parameter real rcoarse = 200.0 from (0:inf);
  parameter real wcoarse = 2e-3 from (0:inf);
  // hand-over
  parameter real vcut = 0.05 from [0:inf);
  parameter real khand = 3e3 from (0:inf);
  // supply current
  parameter real iq0 = 2.4e-6;
  parameter real giq = 0.8e-6;

  real ifine, icoarse, ready, iq, vb, level, full, rate, a, b;

  analog function real softplus;
    input x;
    real x;
    if (x > 0.0)
      softplus = x + ln(1.0 + exp(-x));
    else
      softplus = ln(1.0 + exp(x));
  endfunction

  analog begin
    // shunt
    ifine = wfine / rfine * softplus((V(vrect, vss) - kclamp * V(vref, vss)) / wfine);
    ready = 1.0 / (1.0 + exp(-(V(rdy, vss) - 0.5 * V(vrect, vss) - 0.1) / 0.01));
    vb = vbase + nbase * ln(sqrt(V(is) * V(is) + 1e-4));
    // grown: stiff at vcoarse whatever the current
    a = vb + V(up);
    b = vcoarse;
    level = 0.5 * (a + b - sqrt((a - b) * (a - b) + 1e-5)) - vcut * V(cu) + V(hd);
    icoarse = wcoarse / rcoarse * softplus((V(vrect, vss) - level) / wcoarse);

    // shunt current in mA, 10 ns lag; the stall's law floored at 10 uA
    I(is) <+ V(is) - icoarse / 1e-3;
    I(is) <+ 1e-8 * ddt(V(is));

    // coarse level's growth at power-up
    full = 1.0 / (1.0 + exp((vb + V(up) - vcoarse - 0.5) / 2e-3));
    rate = pow(icoarse / 1e-3 + 1e-6, agrow) / tgrow;
    I(up) <+ ddt(V(up));
    I(up) <+ -rate * (V(up) + useed) * full / (1.0 + exp(-(V(vrect, vss) - 0.5) / 0.02));

    // hand-over: the cut within 1 us, the climb, capped at 1 V
    I(cu) <+ V(cu) - ready;
    I(cu) <+ 1e-6 * ddt(V(cu));
    I(hd) <+ ddt(V(hd));
    I(hd) <+ -khand * ready / (1.0 + exp((V(hd) - 1.0) / 0.01));
    I(hd) <+ (1.0 - ready) * V(hd) / 1e-6;
    I(vrect, vss) <+ icoarse + ready * ifine;

    // supply current
    iq = iq0 + giq * (V(vrect, vss) - 1.6);
    // none without a supply, as the reference's
    I(vrect, vss) <+ max(iq, 0.0) / (1.0 + exp(-(V(vrect, vss) - 0.3) / 0.05));
  end
endmodule
