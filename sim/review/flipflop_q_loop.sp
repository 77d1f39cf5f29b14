flip-flop with the slave loop closed through the loaded Q pin
.lib cornerMOSlv.lib mos_tt
.include flipflop.inc
.temp 25

.param vsupply=1.2 slew=50p period=1.4n edge=3n setup=0.1n
.param width=0.7n cload=246f

* STIMULUS
Vdd vdd 0 {vsupply}
Vclk clk 0 pwl(0 0 0.1n 0 {0.1n+slew} {vsupply}
+ {edge-period/2-slew/2} {vsupply} {edge-period/2+slew/2} 0
+ {edge-slew/2} 0 {edge+slew/2} {vsupply}
+ {edge+width-slew/2} {vsupply} {edge+width+slew/2} 0)
Vd d 0 pwl(0 0 {edge-setup-slew/2} 0 {edge-setup+slew/2} {vsupply})

* DEVICE UNDER TEST
Xff d clk q vdd 0 flipflop_q_loop
Cload q 0 {cload}

* PROBE INVERTER
* A spare copy of the slave forward inverter gives the switching threshold to compare with the dip on sx.
Vprobe probe_in 0 0
Xprobe probe_in probe_out vdd 0 inverter_internal

.save v(clk) v(d) v(q) v(xff.sx) v(xff.sb) v(xff.m) v(probe_in) v(probe_out)

.control
set num_threads=1

* SWITCHING THRESHOLD
dc Vprobe 0 1.2 1m
meas dc switch_threshold find v(probe_in) when v(probe_out)=v(probe_in)
echo "switch_threshold = $&switch_threshold"
destroy all

* LOAD SWEEP WITH A WIDE PULSE
alterparam width = 3n
foreach value 20e-15 100e-15 200e-15 246e-15 300e-15
  alterparam cload = $value
  reset
  tran 1p 7n 0 1p
  meas tran tcq trig v(clk) val=0.6 td=2.9n rise=1 targ v(q) val=0.6 td=2.9n rise=1
  echo "sweep cload = $value tcq_wide = $&tcq"
  destroy all
end

* CLOCK-TO-Q AT THE CHOSEN LOAD
set load = 246e-15
alterparam cload = $load
reset
tran 1p 7n 0 1p
meas tran tcq_wide trig v(clk) val=0.6 td=2.9n rise=1 targ v(q) val=0.6 td=2.9n rise=1
echo "cload = $load"
echo "tcq_wide = $&tcq_wide"
destroy all

* SAME LOAD WITH A 0.7 NS PULSE
alterparam width = 0.7n
reset
tran 1p 7n 0 1p
let tcq_pulse = -1
meas tran tcq_pulse trig v(clk) val=0.6 td=2.9n rise=1 targ v(q) val=0.6 td=2.9n rise=1
meas tran q_at_fall find v(q) when v(clk)=0.6 fall=1 td=3.1n
meas tran sx_min min v(xff.sx) from=3.7n to=4.4n
meas tran q_next_edge find v(q) at=4.4n
meas tran q_final find v(q) at=6.9n
echo "tcq_pulse = $&tcq_pulse"
echo "q_at_fall = $&q_at_fall"
echo "sx_min = $&sx_min"
echo "q_next_edge = $&q_next_edge"
echo "q_final = $&q_final"
destroy all

* LEAST CAPTURING PULSE
* Bracket 0.3 ns to 0.7 ns and halve nine times, which resolves better than 1 ps.
set low = 0.3e-9
set high = 0.7e-9
set bracket = ok
alterparam width = $low
reset
tran 1p 7n 0 1p
meas tran q_final find v(q) at=6.9n
if q_final > 0.6
  set bracket = low_end_captures
end
destroy all
repeat 9
  let mid = ($low + $high) / 2
  set mid = $&mid
  alterparam width = $mid
  reset
  tran 1p 7n 0 1p
  meas tran q_final find v(q) at=6.9n
  if q_final > 0.6
    set high = $mid
  else
    set low = $mid
  end
  destroy all
end
echo "min_width_bracket = $bracket"
echo "min_width_capture = $high"
echo "max_width_lose = $low"

* LOAD THAT LOSES A 0.7 NS PULSE
set low = 246e-15
set high = 400e-15
alterparam width = 0.7n
alterparam cload = $high
reset
tran 1p 7n 0 1p
meas tran q_final find v(q) at=6.9n
if q_final > 0.6
  set bracket = high_load_captures
end
destroy all
repeat 9
  let mid = ($low + $high) / 2
  set mid = $&mid
  alterparam cload = $mid
  reset
  tran 1p 7n 0 1p
  meas tran q_final find v(q) at=6.9n
  if q_final > 0.6
    set low = $mid
  else
    set high = $mid
  end
  destroy all
end
echo "load_bracket = $bracket"
echo "cload_lose = $high"

alterparam width = 3n
alterparam cload = $high
reset
tran 1p 7n 0 1p
meas tran tcq_lose_load trig v(clk) val=0.6 td=2.9n rise=1 targ v(q) val=0.6 td=2.9n rise=1
echo "tcq_lose_load = $&tcq_lose_load"
quit
.endc

.end
