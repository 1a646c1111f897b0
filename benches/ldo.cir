regulator characterisation: bandgap and ldo, dropout, line and load regulation, quiescent current, output noise, supply rejection, output impedance, load step

* The regulator's figures that a user expects beside the specification's supply rows (which the
* supply and ldo_vco benches print). Bandgap and regulator share one vdd33, as on the chip, so
* the dropout and line figures hold the bandgap's own headroom and line rejection too. The load is
* the bench's instrument, an electronic load of 6 mA (the VCO core's tail and the varactor taps
* draw about 5.3 mA at typical). en is driven from the 1.2 V supply through 1 kohm.
* The time-domain figures come from one cold start (every node at zero, as in the supply bench):
* at slow Newton finds the transient's operating point only now and then. vdd33 and the load
* are stepped and ramped slowly in it, not swept by .dc: at fast a .dc sweep of the regulator's
* input jumped to a second solution of the bandgap for part of its range.

* vdd33: up in 0.2 us, then from 23 us up to 3.6 V, down to 2.9 V at 0.05 V/us and on to 2.5 V
* at 0.01 V/us; en at 0.3 us
vsup vdd33 0 dc {vdd33} ac 1 pwl(0 0 0.2u {vdd33} 23u {vdd33} 25u 3.6 26u 3.6 40u 2.9 80u 2.5)
vbgs vdd33 sbg 0
vlds vdd33 sld 0
vdd vdd 0 {vdd}
ven enp 0 dc {vdd} pwl(0 0 0.3u 0 0.301u {vdd})
ren enp en 1k
xbandgap sbg 0 en vbg bandgap
xldo sld 0 vbg en vreg ldo
* the route from the regulator's output capacitors to the VCO core and varactor taps
cw_vreg vreg 0 100f
* load: 6 mA for the operating point; in the transient none until 3 us, 5.5 mA from 4 us, then
* (10 ns edges) 6 mA at 8 us, 1 mA at 10 us, 6 mA at 12 us, 0 at 14 us, 8 mA at 17 us, 6 mA from 20 us
iload vreg 0 dc 6m ac 0 pwl(0 0 3u 0 4u 5.5m 8u 5.5m 8.01u 6m 10u 6m 10.01u 1m 12u 1m 12.01u 6m
+ 14u 6m 14.01u 0 17u 0 17.01u 8m 20u 8m 20.01u 6m 80u 6m)

.control
set wr_singlescale
* a vector lives in its analysis's plot; figures carried to later analyses are variables
op
let vreg_nom = v(vreg)
set vreg_nom = $&vreg_nom
let iq_ua = (i(vlds) - 6m) * 1e6
let ibg_ua = i(vbgs) * 1e6
echo "vreg_6ma_v = $&vreg_nom"
echo "iq_6ma_ua = $&iq_ua"
echo "i_bandgap_ua = $&ibg_ua"

* the cold start. The load steps: 5.5 to 6 mA for the small-signal response, 6 to 1 mA and 1 to
* 6 mA as when the VCO's tail goes off and on with the bias. Load regulation from the levels
* held 2 us or more (a ramp of the load read 4 mV low at 1 mA: the loop is slow at light load).
* vdd33 ramped at 6 mA: line regulation over the specification's 3.135 to 3.465 V, and the
* dropout, the supply where vreg is 1% below its value at the corner's supply, less vreg there.
tran 1n 80u uic
meas tran vs_before avg v(vreg) from=7.8u to=8u
meas tran vs_low min v(vreg) from=8u to=10u
meas tran vs_late avg v(vreg) from=8.19u to=8.21u
meas tran vs_end avg v(vreg) from=9.8u to=10u
let small_step_mv = (vs_before - vs_low) * 1e3
let small_late_mv = (vs_end - vs_late) * 1e3
echo "small_step_mv = $&small_step_mv"
echo "small_step_200ns_mv = $&small_late_mv"
meas tran v_high max v(vreg) from=10u to=12u
meas tran vr_1ma avg v(vreg) from=11.8u to=12u
meas tran v_low min v(vreg) from=12u to=14u
meas tran vr_6ma avg v(vreg) from=13.8u to=14u
let step_up_mv = (v_high - vs_end) * 1e3
let step_down_mv = (vr_1ma - v_low) * 1e3
echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"
meas tran vr_0ma avg v(vreg) from=16.8u to=17u
meas tran vr_8ma avg v(vreg) from=19.8u to=20u
let load_mv_ma = (vr_1ma - vr_8ma) / 7 * 1e3
echo "load_reg_mv_per_ma = $&load_mv_ma"
let light_mv = (vr_0ma - vr_1ma) * 1e3
echo "vreg_0ma_rise_mv = $&light_mv"
let cold_mv = (vr_6ma - $vreg_nom) * 1e3
echo "vreg_cold_start_less_op_mv = $&cold_mv"
meas tran vr_hi find v(vreg) when v(vdd33)=3.465 fall=last
meas tran vr_lo find v(vreg) when v(vdd33)=3.135 fall=last
let line_mv_v = (vr_hi - vr_lo) / 0.33 * 1e3
echo "line_reg_mv_per_v = $&line_mv_v"
let target = $vreg_nom * 0.99
meas tran t_drop when v(vreg)=$&target cross=last
meas tran vin_drop find v(vdd33) at=t_drop
let dropout_mv = (vin_drop - target) * 1e3
echo "dropout_mv = $&dropout_mv"
let vdd33_min = vin_drop
echo "vdd33_min_v = $&vdd33_min"
meas tran vbg_at_drop find v(vbg) at=t_drop

* supply rejection from vdd33; 20 points a decade from 10 kHz
ac dec 20 10k 1g
let rej = -db(v(vreg))
let psrr_100k = rej[20]
let psrr_1m = rej[40]
let psrr_10m = rej[60]
let psrr_100m = rej[80]
echo "psrr_100khz_db = $&psrr_100k"
echo "psrr_1mhz_db = $&psrr_1m"
echo "psrr_10mhz_db = $&psrr_10m"
echo "psrr_100mhz_db = $&psrr_100m"
let psrr_min = vecmin(rej)
echo "psrr_min_db = $&psrr_min"

* output impedance: the load's ac current alone
alter vsup ac = 0
alter iload ac = 1
ac dec 20 10k 1g
let zout = mag(v(vreg))
let zout_10k = zout[0]
let zout_1m = zout[40]
let zout_10m = zout[60]
echo "zout_10khz_ohm = $&zout_10k"
echo "zout_1mhz_ohm = $&zout_1m"
echo "zout_10mhz_ohm = $&zout_10m"
let zout_peak = vecmax(zout)
echo "zout_peak_ohm = $&zout_peak"
* the peak's frequency; above it the output capacitors alone set the impedance
let zout_peak_mhz = vecmax(real(frequency) * (zout ge zout_peak)) / 1e6
echo "zout_peak_mhz = $&zout_peak_mhz"
alter iload ac = 0
alter vsup ac = 1

* output noise density, bandgap and its filter included, and its integral over 10 kHz to 10 MHz
noise v(vreg) vsup dec 10 10k 10meg
setplot previous
let vn_10k = onoise_spectrum[0] * 1e9
let vn_100k = onoise_spectrum[10] * 1e9
let vn_1m = onoise_spectrum[20] * 1e9
let vn_10m = onoise_spectrum[30] * 1e9
echo "vn_10khz_nv = $&vn_10k"
echo "vn_100khz_nv = $&vn_100k"
echo "vn_1mhz_nv = $&vn_1m"
echo "vn_10mhz_nv = $&vn_10m"
setplot next
let vn_rms_uv = onoise_total * 1e6
echo "vn_rms_uv = $&vn_rms_uv"
.endc
.end
