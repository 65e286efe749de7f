// Rectifier model
`include "disciplines.vams"

// Seven knots of the rectifier with its L-match, from the rectifier bench:
// at each available power, the output current falls linearly with VRECT,
// I = isc - g VRECT, within 0.5 uA from 0.8 to 2.0 V. Between knots isc is
// interpolated in log (a local power law) and g linearly, in dBm; below
// the lowest knot g scales with isc.
module nh_rectifier(vrect, vss);
  inout vrect, vss;
  electrical vrect, vss;

  parameter real pav_dbm = 0.0;
  parameter real cstore = 30e-12 from [0:inf);

  // knots
  parameter real p1 = -10.0;
  parameter real p2 = -6.0;
  parameter real p3 = -3.0;
  parameter real p4 = 0.0;
  parameter real p5 = 3.0;
  parameter real p6 = 6.0;
  parameter real p7 = 10.0;
  parameter real isc1 = 15e-6 from (0:inf);
  parameter real isc2 = 90e-6 from (0:inf);
  parameter real isc3 = 195e-6 from (0:inf);
  parameter real isc4 = 350e-6 from (0:inf);
  parameter real isc5 = 585e-6 from (0:inf);
  parameter real isc6 = 930e-6 from (0:inf);
  parameter real isc7 = 1.6e-3 from (0:inf);
  parameter real g1 = 10e-6;
  parameter real g2 = 23e-6;
  parameter real g3 = 27e-6;
  parameter real g4 = 30e-6;
  parameter real g5 = 34e-6;
  parameter real g6 = 38e-6;
  parameter real g7 = 45e-6;

  real pa, pb, ia, ib, ga, gb, w, isc, g;

  analog begin
    // segment
    if (pav_dbm <= p2) begin
      pa = p1; pb = p2; ia = isc1; ib = isc2; ga = g1; gb = g2;
    end else if (pav_dbm <= p3) begin
      pa = p2; pb = p3; ia = isc2; ib = isc3; ga = g2; gb = g3;
    end else if (pav_dbm <= p4) begin
      pa = p3; pb = p4; ia = isc3; ib = isc4; ga = g3; gb = g4;
    end else if (pav_dbm <= p5) begin
      pa = p4; pb = p5; ia = isc4; ib = isc5; ga = g4; gb = g5;
    end else if (pav_dbm <= p6) begin
      pa = p5; pb = p6; ia = isc5; ib = isc6; ga = g5; gb = g6;
    end else begin
      pa = p6; pb = p7; ia = isc6; ib = isc7; ga = g6; gb = g7;
    end

    // interpolation
    w = (pav_dbm - pa) / (pb - pa);
    isc = exp(ln(ia) + w * (ln(ib) - ln(ia)));
    g = ga + w * (gb - ga);

    // below the lowest knot the rectifier scales as its current
    if (pav_dbm < p1)
      g = g1 * isc / isc1;

    // output and storage
    I(vrect, vss) <+ -(isc - g * V(vrect, vss));
    I(vrect, vss) <+ cstore * ddt(V(vrect, vss));
  end
endmodule
