* trip_inverter: trip point over supply and temperature, crowbar current, lag
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/trip_inverter.spice

.param vdd=1.8
.temp 27

vsupply vdd 0 {vdd}
vramp ramp 0 0
xdut ramp trip vdd 0 trip_inverter
cload trip 0 5f

* separate copy driven by the 0.23 V/ns ramp
vsupply_lag vdd_lag 0 {vdd}
vramp_lag ramp_lag 0 pwl(0 {vdd} 1n {vdd} '1n + vdd/0.23e9' 0)
xlag ramp_lag trip_lag vdd_lag 0 trip_inverter
cload_lag trip_lag 0 5f

.control
set num_threads=1
save v(ramp) v(trip) i(vsupply) v(ramp_lag) v(trip_lag)

* trip point over supply and temperature
foreach celsius 27 -40 85
  option temp = $celsius
  foreach vdd 1.8 1.62 1.98
    alter vsupply dc=$vdd
    let half = $vdd / 2
    set half = "$&half"
    dc vramp 0 $vdd 1m
    meas dc vtrip find v(ramp) when v(trip)=$half
    if $celsius = 27
      if $vdd = 1.8
        set vtrip_ref = "$&vtrip"
      end
    end
    let relative = ($vdd - vtrip) / (1.8 - $vtrip_ref)
    let below = vtrip - 0.06
    meas dc supply find i(vsupply) when v(ramp)=below
    let crowbar = -supply
    echo "vtrip_{$vdd}V_{$celsius}C = $&vtrip"
    echo "swing_relative_{$vdd}V_{$celsius}C = $&relative"
    echo "crowbar_{$vdd}V_{$celsius}C = $&crowbar"
    destroy all
  end
end

* lag at 0.23 V/ns at the slow, typical and fast conditions
set lag_vdd = ( 1.62 1.8 1.98 )
set lag_temp = ( -40 27 85 )
foreach i 1 2 3
  set vdd = $lag_vdd[$i]
  set celsius = $lag_temp[$i]
  option temp = $celsius
  alter vsupply dc=$vdd
  alter vsupply_lag dc=$vdd
  let ramp_end = 1e-9 + $vdd / 0.23e9
  set ramp_end = "$&ramp_end"
  alter vramp_lag pwl = [ 0 $vdd 1n $vdd $ramp_end 0 ]
  let half = $vdd / 2
  set half = "$&half"
  dc vramp 0 $vdd 1m
  meas dc vtrip find v(ramp) when v(trip)=$half
  set vtrip = "$&vtrip"
  tran 1p 9n
  meas tran t_ramp when v(ramp_lag)=$vtrip fall=1
  meas tran t_trip when v(trip_lag)=$half rise=1
  let lag = t_trip - t_ramp
  echo "lag_{$vdd}V_{$celsius}C = $&lag"
  destroy all
end
.endc
.end
