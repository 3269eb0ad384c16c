cmp_readout decisions, trip points and disabled current
.option method=gear reltol=1e-4

* supply and bias unit
VSUP vsup 0 {vdd}
RSUP vsup vdd 10
IBN vdd vbn 25n
XBN vbn vbn 0 0 sg13_lv_nmos w=1u l=4u $ copy of the bias unit diode

* Differential input in 100 us cycles, zero for the first half as under CRST
* and the test step for the second half: +10, -10, +1, -1 mV, zero after -1 mV,
* +1 mV, zero after +1 mV. Ramps of 40 mV follow for the trip points.
VD vd 0 PWL(0 0
+ 50u 0 51u 10m 100u 10m 101u 0 150u 0 151u -10m 200u -10m 201u 0
+ 250u 0 251u 1m 300u 1m 301u 0 350u 0 351u -1m 400u -1m 401u 0
+ 500u 0 550u 0 551u 1m 600u 1m 601u 0
+ 720u 0 721u -20m 920u 20m 1120u -20m 1121u 0)
BINP sinp 0 V={vdd / 2} + v(vd) / 2
BINN sinn 0 V={vdd / 2} - v(vd) / 2
RINP sinp inp 100k
RINN sinn inn 100k
CLP inp 0 4.5p
CLN inn 0 4.5p

* enable, off from 1150 us
VEN ens 0 PWL(0 {vdd} 1150u {vdd} 1150.01u 0)
VENB enbs 0 PWL(0 0 1150u 0 1150.01u {vdd})
REN ens en 1k
RENB enbs enb 1k

XCMP inp inn en enb out vbn vdd 0 cmp_readout
CLOAD out 0 20f

.tran 0.1u 1250u

.control
set num_threads=1
save v(out) v(inp) v(inn) v(vd) v(vdd) i(VSUP)
run

* output at each sampling edge
meas tran supply find v(vdd) at=10u
let half = supply / 2
meas tran out_p10m_v find v(out) at=99.9u
meas tran out_m10m_v find v(out) at=199.9u
meas tran out_p1m_v find v(out) at=299.9u
meas tran out_m1m_v find v(out) at=399.9u
meas tran out_zero_after_m1m_v find v(out) at=499.9u
meas tran out_p1m_again_v find v(out) at=599.9u
meas tran out_zero_after_p1m_v find v(out) at=699.9u

* worst distance of a sample from the nearer rail
let samples = vector(7)
let samples[0] = out_p10m_v
let samples[1] = out_m10m_v
let samples[2] = out_p1m_v
let samples[3] = out_m1m_v
let samples[4] = out_zero_after_m1m_v
let samples[5] = out_p1m_again_v
let samples[6] = out_zero_after_p1m_v
let distance = samples
let k = 0
while k < 7
  if samples[k] > half
    let distance[k] = supply - samples[k]
  end
  let k = k + 1
end
let level_error_max_mv = vecmax(distance) * 1000
echo "level_error_max_mv = $&level_error_max_mv"

* trip points on the ramps
let trip_up = 1
let trip_dn = 1
meas tran t_up when v(out)=$&half rise=1 from=721u to=920u
meas tran t_dn when v(out)=$&half fall=1 from=920u to=1120u
meas tran trip_up find v(vd) at=t_up
meas tran trip_dn find v(vd) at=t_dn
let trip_up_mv = trip_up * 1000
let trip_dn_mv = trip_dn * 1000
let hysteresis_mv = trip_up_mv - trip_dn_mv
let offset_mv = (trip_up_mv + trip_dn_mv) / 2
echo "trip_up_mv = $&trip_up_mv"
echo "trip_dn_mv = $&trip_dn_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"

* supply current enabled and disabled
meas tran i_on avg i(VSUP) from=650u to=700u
meas tran i_off avg i(VSUP) from=1200u to=1250u
let i_on_na = -i_on * 1e9 - 25
let i_off_pa = -i_off * 1e12 - 25000
echo "i_on_na = $&i_on_na"
echo "i_off_pa = $&i_off_pa"
set wr_singlescale
wrdata cmp.txt v(out) v(vd)
.endc
.end
