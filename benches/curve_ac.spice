* Macro AC fixture

* macro with the rectifier idle
XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle

* supply: the corner's VRECT, 1 V of AC, 1 Ohm
VSUP VS 0 dc {vdd} ac 1
RSUP VS VRECT 1

* next stage: 100 pF and 100 uA at 1.20 V
CL VOUT 0 100p
RLOAD VOUT 0 12k

* started state
* Hints for the DC solution, as in the psrr bench. They fix nothing; the
* solution is checked before any analysis.
.nodeset v(xdut.xbg.x1.va)=0.7 v(xdut.xbg.vb)=0.7 v(xdut.xbg.x1.vc)=0.65
+ v(xdut.xbg.pg)={vdd-0.9} v(xdut.vref)=0.6 v(vout)=1.2
+ v(xdut.xbg.x1.xsu.d)=0.24 v(xdut.xbg.x1.xsu.cd)={0.9*vdd} v(xdut.xlim.x1.rg)={vdd}
+ v(xdut.xlim.x1.rdyb)=0
