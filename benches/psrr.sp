LDO supply rejection: VRECT to VOUT at 10 kHz, 100 uA, 100 pF
* Serves the stretch row "supply rejection of at least 40 dB at 10 kHz and
* 100 uA" (psrr_stretch). Fixture: VRECT at the corner's supply with a 1 V AC
* source in series and 1 Ohm; VREF 0.600 V through 600 kOhm (the bandgap's
* output resistance stand-in); IB sunk at 1.0 uA; 100 pF plus 100 uA load.
VSUP vsup 0 dc {vdd} ac 1
RSUP vsup vrect 1
VREFS vrefs 0 0.6
RREF vrefs vref 600k
IB ib 0 1u
XDUT vrect vref vout ib 0 ldo
CL vout 0 100p
IL vout 0 100u
.save v(vout)
.control
op
ac dec 20 100 10meg
let rej = -db(v(vout))
meas ac psrr_1k find rej at=1k
meas ac psrr_10k find rej at=10k
meas ac psrr_100k find rej at=100k
meas ac psrr_worst min rej
* row psrr_stretch: rejection at 10 kHz, positive dB
echo "psrr_10k_db = $&psrr_10k"
echo "psrr_1k_db = $&psrr_1k"
echo "psrr_100k_db = $&psrr_100k"
echo "psrr_worst_db = $&psrr_worst"
.endc
.end
