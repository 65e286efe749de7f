* Nanoharvest model top level
* The model cards (nh_rect, nh_ref, nh_ldo, nh_lim) come from the fit of
* the block benches at the same corner; the rectifier's card carries the
* available power, so the RF ports are not used.
.subckt nanoharvest RFP RFN VRECT VOUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS
NRECT VRECT VSS nh_rect
NREF VRECT VREF RDY TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS nh_ref
NLDO VRECT VREF VOUT VSS nh_ldo
NLIM VRECT VREF RDY VSS nh_lim
.ends nanoharvest
