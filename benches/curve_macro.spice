* Macro curve fixture
.param mode=0 vsup=1.6 isrc=1m rload=12k ton=1 istep=0
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle

* supply
* mode 0: 10 Ohm, 0 -> vsup in 1 us; mode 1: isrc into VRECT from zero, as
* the rectifier's output when a carrier arrives
VSUP VS 0 PWL(0 0 1u {vsup*(1-mode)})
RSUP VS VRECT {10 + mode*1e12}
ISRC 0 VRECT PWL(0 0 10n {mode*isrc})

* next stage: 100 pF, a resistor load, a current step from ton
* The step rises and falls in 1 us and lasts 100 us.
CL VOUT 0 100p
RLOAD VOUT 0 {rload}
ISTEP VOUT 0 PWL(0 0 {ton} 0 {ton+1u} {istep} {ton+100u} {istep} {ton+101u} 0)
.save v(vout) v(vrect) v(xdut.vref) v(xdut.rdy)
