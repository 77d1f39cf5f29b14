clock-to-Q push-out as data approaches the clock edge
.lib cornerMOSlv.lib mos_tt
.include flipflop.inc
.temp 25

.param vsupply=1.2 slew=50p period=1.4n edge=3n setup=0.5n
.param width=0.7n cload=10f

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

.save v(clk) v(d) v(q)

.control
set num_threads=1

* EARLY-DATA REFERENCE
set early = 0.5e-9
alterparam setup = $early
reset
tran 1p 7n 0 1p
meas tran tcq_early trig v(clk) val=0.6 td=2.9n rise=1 targ v(q) val=0.6 td=2.9n rise=1
set tcq_early = $&tcq_early
let limit = 1.1 * $tcq_early
set limit = $&limit
echo "cload = 10e-15"
echo "setup_early = $early"
echo "tcq_early = $tcq_early"
echo "tcq_limit = $limit"
destroy all

* COARSE SWEEP
foreach point 300e-12 200e-12 150e-12 100e-12 80e-12 60e-12 50e-12 40e-12 30e-12 20e-12 10e-12 0 -10e-12 -20e-12 -40e-12
  alterparam setup = $point
  reset
  tran 1p 7n 0 1p
  let tcq = -1
  meas tran tcq trig v(clk) val=0.6 td=2.9n rise=1 targ v(q) val=0.6 td=2.9n rise=1
  meas tran q_final find v(q) at=6.9n
  echo "sweep setup = $point tcq = $&tcq q_final = $&q_final"
  destroy all
end

* CAPTURE BOUNDARY
* Halve from 0.5 ns down to -0.2 ns ten times, which resolves better than 1 ps.
set pass = $early
set fail = -0.2e-9
repeat 10
  let mid = ($pass + $fail) / 2
  set mid = $&mid
  alterparam setup = $mid
  reset
  tran 1p 7n 0 1p
  meas tran q_final find v(q) at=6.9n
  if q_final > 0.6
    set pass = $mid
  else
    set fail = $mid
  end
  destroy all
end
set capture_pass = $pass
echo "setup_capture = $pass"
echo "setup_fail = $fail"

alterparam setup = $capture_pass
reset
tran 1p 7n 0 1p
meas tran tcq_at_capture trig v(clk) val=0.6 td=2.9n rise=1 targ v(q) val=0.6 td=2.9n rise=1
echo "tcq_at_capture = $&tcq_at_capture"
destroy all

* TEN PERCENT PUSH-OUT
set inside = $early
set outside = $capture_pass
repeat 10
  let mid = ($inside + $outside) / 2
  set mid = $&mid
  alterparam setup = $mid
  reset
  tran 1p 7n 0 1p
  let tcq = 1
  meas tran tcq trig v(clk) val=0.6 td=2.9n rise=1 targ v(q) val=0.6 td=2.9n rise=1
  if tcq > $limit
    set outside = $mid
  else
    set inside = $mid
  end
  destroy all
end
echo "setup_pushout_10 = $inside"

alterparam setup = $inside
reset
tran 1p 7n 0 1p
meas tran tcq_at_pushout trig v(clk) val=0.6 td=2.9n rise=1 targ v(q) val=0.6 td=2.9n rise=1
echo "tcq_at_pushout = $&tcq_at_pushout"
quit
.endc

.end
