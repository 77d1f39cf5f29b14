flip-flop with the slave loop closed on an internal inverter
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
Xff d clk q vdd 0 flipflop_inner_loop
Cload q 0 {cload}

.save v(clk) v(d) v(q) v(xff.sx) v(xff.sb) v(xff.m)

.control
set num_threads=1

* CLOCK-TO-Q WITH A WIDE PULSE
set load = 246e-15
alterparam cload = $load
alterparam width = 3n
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
* The pulse must stay wider than the 50 ps clock ramp, so the bracket starts at 60 ps.
set low = 60e-12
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
repeat 10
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
quit
.endc

.end
