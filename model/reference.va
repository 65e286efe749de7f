// Reference model
`include "disciplines.vams"

module nh_reference(vrect, vref, rdy, t4, t3, t2, t1, t0, vss);
  inout vrect, vref, rdy, t4, t3, t2, t1, t0, vss;
  electrical vrect, vref, rdy, t4, t3, t2, t1, t0, vss;
  electrical ar, st, rd, hr;

  // VREF at code 16, tfit, 1.6 V
  parameter real vmid = 0.6 from (0:inf);
  parameter real tfit = 27.0;
  parameter real tc1 = 0.0;
  parameter real tc2 = 0.0;
  parameter real kline = 0.0;
  // bit steps
  parameter real s0 = 1.8e-3;
  parameter real s1 = 3.6e-3;
  parameter real s2 = 7.2e-3;
  parameter real s3 = 14.4e-3;
  parameter real s4 = 28.8e-3;
  parameter real vpin = 0.5;
  // headroom
  parameter real vhead = 0.9;
  parameter real whead = 0.03 from (0:inf);
  parameter real thead = 0.1e-6 from (0:inf);
  // start-up, RDY
  parameter real vstart = 1.2;
  parameter real tarm = 1e-6 from (0:inf);
  parameter real tstart = 1e-6 from (0:inf);
  parameter real trdy = 5e-6 from (0:inf);
  // supply current
  parameter real iq0 = 6e-6;
  parameter real giq = 1.5e-6;

  real dt, code_shift, vdc, on, armed, ready, iq;

  analog function real step;
    input x, w;
    real x, w;
    step = 1.0 / (1.0 + exp(-x / w));
  endfunction

  analog begin
    // code from the pins, against code 16
    code_shift = s0 * step(V(t0, vss) - vpin, 0.02) + s1 * step(V(t1, vss) - vpin, 0.02)
               + s2 * step(V(t2, vss) - vpin, 0.02) + s3 * step(V(t3, vss) - vpin, 0.02)
               + s4 * (step(V(t4, vss) - vpin, 0.02) - 1.0);

    // VREF, started
    dt = $temperature - 273.15 - tfit;
    vdc = (vmid + code_shift) * (1.0 + tc1 * dt + tc2 * dt * dt) + kline * (V(vrect, vss) - 1.6);
    // headroom, through a lag: VREF must not follow VRECT at once where
    // kclamp VREF would climb faster than VRECT (the fine shunt then folds)
    I(hr) <+ V(hr) - step(V(vrect, vss) - vhead, whead);
    I(hr) <+ thead * ddt(V(hr));
    vdc = vdc * V(hr);

    // start-up and RDY
    on = step(V(vrect, vss) - vstart, 0.02);
    I(ar) <+ V(ar) - on;
    I(ar) <+ tarm * ddt(V(ar));
    armed = step(V(ar) - 0.5, 0.02);
    I(st) <+ V(st) - armed;
    I(st) <+ tstart * ddt(V(st));
    ready = step(V(st) - 0.5, 0.02);
    I(rd) <+ V(rd) - ready;
    I(rd) <+ trdy * ddt(V(rd));

    // outputs
    V(vref, vss) <+ vdc * V(st);
    V(rdy, vss) <+ V(vrect, vss) * step(V(rd) - 0.5, 0.02);

    // supply current
    iq = iq0 + giq * (V(vrect, vss) - 1.6);
    I(vrect, vss) <+ iq * step(V(vrect, vss) - 0.3, 0.05);
  end
endmodule
