# Flip-flop review simulations

## Design under test

The flip-flop is placed as two latches, each a transmission-gate 2:1 mux with a feedback path. Two local inverters buffer the clock. The master is transparent while the clock is low. Its mux node drives a forward inverter, a feedback inverter closes its loop and a separate inverter drives the slave. The slave is transparent while the clock is high and is built in two ways (`flipflop.inc`):

| Subcircuit | Slave feedback | Q driven by |
|---|---|---|
| `flipflop_q_loop` | Q, after the output inverter | forward inverter, then output inverter |
| `flipflop_inner_loop` | internal feedback inverter | separate output inverter |

The netlists are schematic level and use sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um. Internal inverters are 0.50/0.705 um (n/p), and transmission gates and the output inverter are 0.74/1.045 um.

## Testbench

Every run uses `mos_tt` at 1.20 V and 25 C on ngspice-45 in batch mode with one thread. The transient step and the step limit are both 1 ps, with a stop time of 7 ns.

- Clock and data are ideal PWL sources with 50 ps ramps. All times are taken between 50 % points (0.6 V).
- A 2.2 ns clock pulse with D low first sets Q to 0. The clock is then low for 0.7 ns, so the master is transparent for half of a 1.4 ns period before the edge under test at 3 ns.
- D rises `setup` before that edge. Only the capture of a 1 with Q at 0 is simulated.
- Data counts as captured when Q is above 0.6 V at 6.9 ns, which is 3.9 ns after the edge. Q at 4.4 ns, where the next rising edge of a 1.4 ns clock would be, is also reported.

Note that a step limit of 2 ps against a 1 ps print step made ngspice-45 stop at the final time with a timestep-too-small error. The limit is set equal to the print step to avoid this.

## Case 1: slave loop through the loaded Q

The case does not hold as stated. With 246 fF on Q, the Q-loop flip-flop has a clock-to-Q of 0.899 ns and keeps the 1 after a 0.7 ns clock pulse. Q is only at 0.45 V when the clock falls. The slave mux node sx shares its charge with Q and dips to 0.643 V, which is 40 mV above the 0.603 V threshold of the forward inverter, so the output inverter keeps pulling Q up.

The mechanism is real, but at this load it has a margin of 117 ps of pulse width. The least capturing pulse of the Q loop is 0.583 ns at 246 fF. With a 0.7 ns pulse the 1 is lost from 290 fF upward, where the wide-pulse clock-to-Q is 1.03 ns. The internal-loop flip-flop captures at the same load with pulses down to 97.5 ps, and its sx node stays above 1.13 V.

Figures at 246 fF with a 0.1 ns setup (`flipflop_q_loop.sp`, `flipflop_inner_loop.sp`):

| Figure | Q loop | Internal loop |
|---|---|---|
| Clock-to-Q, 3 ns pulse | 0.899 ns | 0.911 ns |
| Clock-to-Q, 0.7 ns pulse | 0.886 ns | 0.911 ns |
| Q at clock fall, 0.7 ns pulse | 0.449 V | 0.439 V |
| Lowest sx after clock fall | 0.643 V | 1.139 V |
| Q at 4.4 ns (next edge) | 0.897 V | 0.905 V |
| Q at 6.9 ns | 1.198 V | 1.198 V |
| Least capturing pulse | 0.583 ns | 97.5 ps |

The least capturing pulse was found by bisection, with the next lower trial losing the data at 582.0 ps (Q loop) and 96.9 ps (internal loop). For the internal loop, the 97.5 ps figure is the value a Liberty minimum pulse width would hold for this load, slew and setup.

The load was chosen from a wide-pulse sweep of the Q-loop flip-flop (`flipflop_q_loop.sp`):

| Load | Clock-to-Q |
|---|---|
| 20 fF | 0.231 ns |
| 100 fF | 0.468 ns |
| 200 fF | 0.764 ns |
| 246 fF | 0.899 ns |
| 290 fF | 1.028 ns |
| 300 fF | 1.057 ns |

The 290 fF row is the load at which a 0.7 ns pulse starts to lose the 1, found by bisection between 246 fF and 400 fF to 0.3 fF.

## Case 2: setup push-out

The case holds. On the internal-loop flip-flop with 10 fF on Q and a 0.7 ns clock pulse, clock-to-Q is 210.5 ps for early data (0.5 ns setup). It passes the 10 % limit of 231.6 ps at a setup of 29.8 ps, but the 1 is still captured down to a setup of -29.1 ps, where clock-to-Q is 444.1 ps (2.1 times the early value). Capture fails at -29.8 ps. A search that only asks whether the right value arrives would therefore report a setup about 59 ps shorter than one bound to the tabled clock-to-Q.

Figures from `setup_pushout.sp`:

| Setup | Clock-to-Q | Ratio to early |
|---|---|---|
| 500 ps | 210.5 ps | 1.000 |
| 200 ps | 210.6 ps | 1.000 |
| 100 ps | 214.2 ps | 1.017 |
| 60 ps | 219.5 ps | 1.043 |
| 40 ps | 225.7 ps | 1.072 |
| 29.8 ps | 231.4 ps | 1.099 |
| 20 ps | 238.0 ps | 1.131 |
| 0 ps | 253.4 ps | 1.203 |
| -10 ps | 264.0 ps | 1.254 |
| -20 ps | 287.3 ps | 1.365 |
| -29.1 ps | 444.1 ps | 2.109 |
| -29.8 ps | not captured | |
| -40 ps | not captured | |

The 29.8 ps and -29.1 ps rows come from bisections resolved to better than 1 ps. The others come from a fixed list, which also holds 300, 150, 80, 50, 30 and 10 ps (`run.sh` prints all of them). The failed clock-to-Q measurement at -40 ps appears as an error in the log because Q never rises there.

## Running

`./run.sh RUN_FOLDER` copies the decks, `flipflop.inc` and the kit `.spiceinit` into one subfolder per deck, runs the decks one after another and prints the figures as `name = value` lines. The run folder must be empty or absent. A full run takes about 5 minutes on one core.

## Not covered

- Only the typical corner was simulated. The Q-loop margin (40 mV on sx) was not checked at the slow corner, at other temperatures or with layout parasitics.
- Only a rising D with Q at 0 was simulated. Capture of a 0 and the hold side of the setup search were not run.
- The clock was a single pulse after the set-up cycle rather than a free-running 1.4 ns clock.
- The least capturing pulse of the internal loop was measured at 246 fF only, and its dependence on load and clock slew was not run.
