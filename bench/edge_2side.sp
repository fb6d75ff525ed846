* ERAS independent re-simulation bench: one arc of a three-input, two-output cell (the full adder).
* The related input rises, then falls, while the two side inputs are held by their own DC sources (the
* arc's `when` state); the other output carries no load and is only watched.
* Written apart from eras/char; shares no code with it.  bench/resim.py writes point.inc beside this deck (as for
* edge.sp, with a wrapper ".subckt dut in out s0 s1 other vdd vss") and copies the kit's .spiceinit.
* Why the side inputs have their own sources: a side input's gate couples to the nodes the edge switches,
* and the charge that flows through it belongs to whatever drives that input, not to the cell's VDD or
* VSS; tied to the bench supply it would be counted in the internal energy (the Liberty's definition,
* VDD*(Q_VDD+Q_VSS)/2 - ..., counts only VDD and VSS) and move up to 7 % of it between the two edges.
* Why the other output is watched: an input edge of the adder often switches both outputs, the sum
* after the carry; a window that ends when this arc's output has settled can cut the other output's
* edge, whose charge then falls partly into the next window (tt 0.4 V, (3,0), A->CO: 38 % of the
* rise energy, and 3 % of the next edge's delay).  vother* let resim.py wait for both.
*   vdd   supply (V)              tr   0-100 % input ramp (s)      cl   output load (F)
*   tw    window per edge (s)       twp  the window before tw (s; tw itself for the first)     vmid, vlo, vhi   delay and slew thresholds (V) of the Liberty under test
*   vs0, vs1   side-input levels (V)
* Time step tw/500, the window being one ramp plus the output's settle time (resim.py _windows): at tt
* (3,0), (0,3) and (1,1) delays moved by under 0.05 %, transitions and supply charges by under 0.3 % from
* tw/1000, at half the run time (a 28-transistor adder, 18 arcs x 16 points at the full corner).
.include point.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
* the input as edge.sp's pulse, written as PWL: PULSE's own corner times met a rounding twin and the step
* collapsed ("Timestep too small") at one point
Vin in 0 PWL(0 0 {tr} 0 {2*tr} {vdd} {tr+tw} {vdd} {2*tr+tw} 0)
Vs0 s0 0 {vs0}
Vs1 s1 0 {vs1}
Xdut in out s0 s1 other vdd vss dut
Cl out 0 {cl}
.tran {tw/500} {tr+2.01*tw} 0 {tw/500}
* edge 1: input rises at tr; edge 2: input falls at tr+tw.  The output direction is not assumed.
.meas tran dly1 trig v(in) val={vmid} rise=1 targ v(out) val={vmid} cross=1
.meas tran dly2 trig v(in) val={vmid} fall=1 targ v(out) val={vmid} cross=2
.meas tran tmid1 when v(out)={vmid} cross=1
.meas tran tmid2 when v(out)={vmid} cross=2
.meas tran slw1 trig v(out) val={vlo} cross=1 targ v(out) val={vhi} cross=1
.meas tran slw2 trig v(out) val={vlo} cross=2 targ v(out) val={vhi} cross=2
.meas tran vout0 find v(out) at={tr}
.meas tran vout1 find v(out) at={tr+tw}
.meas tran vout2 find v(out) at={tr+2*tw}
.meas tran vother1 find v(other) at={tr+tw}
.meas tran vother2 find v(other) at={tr+2*tw}
* twp, the window before tw in resim.py's sequence: where the output (and each watched output) stands
* twp after the first edge.  Up to then this run is a run of window twp, so an output not at its rail
* there means no shorter window settles, and resim.py needs no run to prove it.
.meas tran voutp1 find v(out) at={tr+twp}
.meas tran votherp1 find v(other) at={tr+twp}
.meas tran qdd1 integ i(vdd) from={tr} to={tr+tw}
.meas tran qss1 integ i(vss) from={tr} to={tr+tw}
.meas tran qin1 integ i(vin) from={tr} to={tr+tw}
.meas tran qdd2 integ i(vdd) from={tr+tw} to={tr+2*tw}
.meas tran qss2 integ i(vss) from={tr+tw} to={tr+2*tw}
.meas tran qin2 integ i(vin) from={tr+tw} to={tr+2*tw}
.control
set num_threads=1
run
.endc
.end
