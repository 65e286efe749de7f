* nanoharvest.spice -- top level of the Nanoharvest macro: instances only
* A 915 MHz carrier on RFP/RFN (from the off-macro L-match) is rectified onto
* VRECT (1.45-1.85 V, clamped at 1.85 V by the limiter); the bandgap makes
* VREF = 0.600 V at code 16 and the LDO makes VOUT = 2 VREF = 1.20 V.
* Ports: RFP RFN   differential RF in
*        VRECT     rectified node and the macro's only supply (pinned out for test)
*        VOUT      1.20 V rail, 0-300 uA; its 100 pF sits outside
*        TRIM4..0  trim code from the external fuse bank at VOUT logic levels;
*                  a low or unpowered pin reads 0 (code 0, lowest VREF)
*        VSS       ground and substrate
.subckt nanoharvest RFP RFN VRECT VOUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS
XRECT RFP RFN VRECT VSS rectifier
XBG VRECT VREF IB_LDO IB_LIM RDY TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VSS bandgap
XLDO VRECT VREF VOUT IB_LDO VSS ldo
XLIM VRECT VREF IB_LIM RDY VSS limiter
* estimated wire loads between blocks (about 0.1 fF/um of metal 2 over field):
* VREF runs about 300 um to the LDO and the limiter; the bias lines and RDY
* about 200 um each; VRECT is a wide strap, its wiring is small beside 30 pF.
CWVREF VREF VSS 30f
CWIBL IB_LDO VSS 20f
CWIBM IB_LIM VSS 20f
CWRDY RDY VSS 20f
CWVOUT VOUT VSS 50f
.ends nanoharvest
