* Trim instrument
.param v1=1.6 v2=1.6 v3=1.6 tester=1 i1=0 i2=0

XDUT RFP RFN VRECT VOUT T4 T3 T2 T1 T0 0 nanoharvest
XRF RFP RFN 0 rfidle

* tester supply: 10 Ohm, 1 us ramp, 1 us edges between levels
VSUP VS 0 PWL(0 0 1u {v1} {t1} {v1} {t1+1u} {v2} {t2} {v2} {t2+1u} {v3} {t3} {v3})
SSUP VS VSW TS 0 tester
RSUP VSW VRECT 10
VTS TS 0 {tester}
.model tester sw vt=0.5 vh=0.1 ron=1m roff=1e12

* clamp run (stand = 1). First the rectifier's stand-in at +3 dBm with the
* tag's storage: a current isi less VRECT over the output resistance rsi
* (the limiter loop fixture's: 25.5 kOhm tt, 29.0 kOhm ss_cold, 12.1 kOhm
* ff_hot; isi gives the extracted rectifier and L-match's current at
* 1.85 V, 521 / 486 / 521 uA), never negative, as a rectifier with no
* carrier gives nothing back; and 6.8 nF on VRECT, off the macro. A low
* pulse of a reader command at tp: the stand-in's current falls to zero in
* 1.5 us, stays off 13.1 us and returns in 1.5 us. At tb the stand-in
* fades out and the storage is switched out; the clamp feed ICL comes in
* at i1, rises to i2 in 1.5 us at ta, falls back at tf and steps to i2 in
* 100 ns at tl.
.param stand=0 cs=6.8n
.param isi={vdd < 1.5 ? 549.5u : (vdd > 1.7 ? 674u : 593.5u)}
.param rsi={vdd < 1.5 ? 29.0k : (vdd > 1.7 ? 12.1k : 25.5k)}
VCAR CAR 0 PWL(0 0 10n {stand} {tp} {stand} {tp+1.5u} 0 {tp+14.6u} 0
+ {tp+16.1u} {stand} {tb} {stand} {tb+1.5u} 0)
BSI 0 VRECT I = v(CAR) * max({isi} - v(VRECT) / {rsi}, 0)
VTAG TAG 0 PWL(0 {stand} {tb} {stand} {tb+10n} 0)
STC VRECT CSN TAG 0 tagsw
CS CSN 0 {cs}
.model tagsw sw vt=0.5 vh=0.1 ron=1m roff=1e12
ICL 0 VRECT PWL(0 0 {tb} 0 {tb+1.5u} {i1} {ta} {i1} {ta+1.5u} {i2} {tf} {i2}
+ {tf+1.5u} {i1} {tl} {i1} {tl+100n} {i2})

* next stage: 100 pF and 100 uA (12 kOhm at 1.20 V, so it follows the supply up)
CL VOUT 0 100p
RLOAD VOUT 0 12k

* trim pins: 10 kOhm to VOUT or VSS as the level's code says; the code
* steps at the level ends s1-s5, 10 ns edges
.param c1=16 c2=16 c3=16 c4=16 c5=16 c6=16
.func bit(c, d) {floor(c/d) - 2*floor(c/(2*d))}
.model pinh sw vt=0.5 vh=0.1 ron=1m roff=1e12
.model pinl sw vt=-0.5 vh=0.1 ron=1m roff=1e12
VB0 B0 0 PWL(0 {bit(c1,1)}
+ {s1} {bit(c1,1)} {s1+10n} {bit(c2,1)}
+ {s2} {bit(c2,1)} {s2+10n} {bit(c3,1)}
+ {s3} {bit(c3,1)} {s3+10n} {bit(c4,1)}
+ {s4} {bit(c4,1)} {s4+10n} {bit(c5,1)}
+ {s5} {bit(c5,1)} {s5+10n} {bit(c6,1)})
SH0 T0 H0 B0 0 pinh
RH0 H0 VOUT 10k
SL0 T0 L0 0 B0 pinl
RL0 L0 0 10k
VB1 B1 0 PWL(0 {bit(c1,2)}
+ {s1} {bit(c1,2)} {s1+10n} {bit(c2,2)}
+ {s2} {bit(c2,2)} {s2+10n} {bit(c3,2)}
+ {s3} {bit(c3,2)} {s3+10n} {bit(c4,2)}
+ {s4} {bit(c4,2)} {s4+10n} {bit(c5,2)}
+ {s5} {bit(c5,2)} {s5+10n} {bit(c6,2)})
SH1 T1 H1 B1 0 pinh
RH1 H1 VOUT 10k
SL1 T1 L1 0 B1 pinl
RL1 L1 0 10k
VB2 B2 0 PWL(0 {bit(c1,4)}
+ {s1} {bit(c1,4)} {s1+10n} {bit(c2,4)}
+ {s2} {bit(c2,4)} {s2+10n} {bit(c3,4)}
+ {s3} {bit(c3,4)} {s3+10n} {bit(c4,4)}
+ {s4} {bit(c4,4)} {s4+10n} {bit(c5,4)}
+ {s5} {bit(c5,4)} {s5+10n} {bit(c6,4)})
SH2 T2 H2 B2 0 pinh
RH2 H2 VOUT 10k
SL2 T2 L2 0 B2 pinl
RL2 L2 0 10k
VB3 B3 0 PWL(0 {bit(c1,8)}
+ {s1} {bit(c1,8)} {s1+10n} {bit(c2,8)}
+ {s2} {bit(c2,8)} {s2+10n} {bit(c3,8)}
+ {s3} {bit(c3,8)} {s3+10n} {bit(c4,8)}
+ {s4} {bit(c4,8)} {s4+10n} {bit(c5,8)}
+ {s5} {bit(c5,8)} {s5+10n} {bit(c6,8)})
SH3 T3 H3 B3 0 pinh
RH3 H3 VOUT 10k
SL3 T3 L3 0 B3 pinl
RL3 L3 0 10k
VB4 B4 0 PWL(0 {bit(c1,16)}
+ {s1} {bit(c1,16)} {s1+10n} {bit(c2,16)}
+ {s2} {bit(c2,16)} {s2+10n} {bit(c3,16)}
+ {s3} {bit(c3,16)} {s3+10n} {bit(c4,16)}
+ {s4} {bit(c4,16)} {s4+10n} {bit(c5,16)}
+ {s5} {bit(c5,16)} {s5+10n} {bit(c6,16)})
SH4 T4 H4 B4 0 pinh
RH4 H4 VOUT 10k
SL4 T4 L4 0 B4 pinl
RL4 L4 0 10k

.save v(vout) v(vrect) v(xdut.vref) v(xdut.rdy) v(xdut.xlim.fb) v(xdut.xldo.fb) v(xdut.xlim.x1.rg)
