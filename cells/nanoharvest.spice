* Nanoharvest top level
.subckt nanoharvest RFP RFN VRECT VOUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS

* blocks
XRECT RFP RFN VRECT VSS rectifier
XBG VRECT VREF IB_LDO IB_LIM RDY TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS bandgap
XLDO VRECT VREF VOUT IB_LDO VSS ldo
XLIM VRECT VREF IB_LIM RDY VSS limiter

* estimated wire loads between blocks
* about 0.1 fF/um of metal 2: VREF 300 um, bias lines and RDY 200 um each
CWVREF VREF VSS 30f
CWIBL IB_LDO VSS 20f
CWIBM IB_LIM VSS 20f
CWRDY RDY VSS 20f
CWVOUT VOUT VSS 50f
.ends nanoharvest
