// LDO model
`include "disciplines.vams"
`include "constants.vams"

module nh_ldo(vrect, vref, vout, vss);
  inout vrect, vref, vout, vss;
  electrical vrect, vref, vout, vss;
  electrical tg;

  // regulation
  parameter real gain = 2.0 from (0:inf);
  parameter real kline = 0.0;
  parameter real gloop = 1.0 from (0:inf);
  parameter real wloop = 0.2e-3 from (0:inf);
  parameter real tsettle = 0.2e-6 from (0:inf);
  // pass device
  parameter real ispec = 1e-3 from (0:inf);
  parameter real vtp = 0.7;
  parameter real nslope = 1.4 from (0:inf);
  parameter real glow = 0.1;
  // divider and bias
  parameter real rdiv = 190e3 from (0:inf);
  parameter real iq0 = 5e-6;
  parameter real giq = 2e-6;

  real ut, vds, vov, imax, demand, ipass, iq;

  analog function real softplus;
    input x;
    real x;
    if (x > 0.0)
      softplus = x + ln(1.0 + exp(-x));
    else
      softplus = ln(1.0 + exp(x));
  endfunction

  analog function real ekv;
    input x;
    real x;
    ekv = pow(softplus(x / 2.0), 2);
  endfunction

  analog function real softmin;
    input a, b, e;
    real a, b, e;
    softmin = 0.5 * (a + b - sqrt((a - b) * (a - b) + e * e));
  endfunction

  analog begin
    ut = `P_K * $temperature / `P_Q;

    // target, settling
    I(tg) <+ V(tg) - (gain * V(vref, vss) + kline * (V(vrect, vss) - 1.6));
    I(tg) <+ tsettle * ddt(V(tg));

    // pass device limit
    vds = 0.5 * (V(vrect, vout) + sqrt(V(vrect, vout) * V(vrect, vout) + 1e-6));
    vov = V(vrect, vss) - glow - vtp;
    imax = ispec * (ekv(vov / (nslope * ut)) - ekv((vov - nslope * vds) / (nslope * ut)));

    // loop demand, capped
    demand = gloop * wloop * softplus((V(tg) - V(vout, vss)) / wloop);
    ipass = softmin(demand, imax, 1e-7);
    I(vrect, vout) <+ ipass;

    // divider, bias
    I(vout, vss) <+ V(vout, vss) / rdiv;
    iq = iq0 + giq * (V(vrect, vss) - 1.6);
    // none without a supply, as the reference's
    I(vrect, vss) <+ 0.5 * (iq + sqrt(iq * iq + 1e-16)) / (1.0 + exp(-(V(vrect, vss) - 0.3) / 0.05));
  end
endmodule
