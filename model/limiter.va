// Limiter model
`include "disciplines.vams"

// Shunt current as a soft knee at the clamp level: the fine loop's level
// tracks VREF once RDY is high; before, the coarse clamp holds a level
// that starts at vbase at power-up and grows exponentially, the bias
// building up, to vcoarse; the growth's time constant is tgrow at 1 mA of
// shunt current and scales as its power -agrow. The hand-over fades from the coarse clamp to the
// fine loop with time constant thand.
module nh_limiter(vrect, vref, rdy, vss);
  inout vrect, vref, rdy, vss;
  electrical vrect, vref, rdy, vss;
  electrical hd, up;

  // fine loop
  parameter real kclamp = 3.08 from (0:inf);
  parameter real rfine = 20.0 from (0:inf);
  parameter real wfine = 5e-3 from (0:inf);
  // coarse clamp
  parameter real vbase = 0.75;
  parameter real tgrow = 1.5e-6 from (0:inf);
  parameter real agrow = 0.35;
  parameter real useed = 10e-3 from (0:inf);
  parameter real vcoarse = 1.6;
  parameter real rcoarse = 200.0 from (0:inf);
  parameter real wcoarse = 20e-3 from (0:inf);
  // hand-over
  parameter real thand = 40e-6 from (0:inf);
  // supply current
  parameter real iq0 = 2.4e-6;
  parameter real giq = 0.8e-6;

  real ifine, icoarse, ready, iq, level, full, rate;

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
    level = vbase + V(up);
    icoarse = wcoarse / rcoarse * softplus((V(vrect, vss) - level) / wcoarse);

    // coarse level's growth at power-up
    full = 1.0 / (1.0 + exp((V(up) - (vcoarse - vbase)) / 2e-3));
    rate = pow(icoarse / 1e-3 + 1e-6, agrow) / tgrow;
    I(up) <+ ddt(V(up));
    I(up) <+ -rate * (V(up) + useed) * full / (1.0 + exp(-(V(vrect, vss) - 0.5) / 0.02));

    // hand-over
    ready = 1.0 / (1.0 + exp(-(V(rdy, vss) - 0.5 * V(vrect, vss)) / 0.02));
    I(hd) <+ V(hd) - ready;
    I(hd) <+ thand * ddt(V(hd));
    I(vrect, vss) <+ (1.0 - V(hd)) * icoarse + V(hd) * ifine;

    // supply current
    iq = iq0 + giq * (V(vrect, vss) - 1.6);
    I(vrect, vss) <+ max(iq, 0.0);
  end
endmodule
