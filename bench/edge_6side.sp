* ERAS independent re-simulation bench: one input -> output pair of a block with seven inputs and five
* outputs (the hard macro eras_blk).  The related input rises, then falls, while the six other inputs
* are held by their own DC sources (the side state the pair's tables were characterised at); the four
* other outputs carry no load and are only watched.
* Written apart from eras/char; shares no code with it.  bench/resim.py writes point.inc beside this deck (as for
* edge.sp, with a wrapper ".subckt dut in out s0 s1 s2 s3 s4 s5 o0 o1 o2 o3 vdd vss") and copies the
* kit's .spiceinit.  The side inputs have their own sources and the other outputs are watched for the
* reasons edge_2side.sp gives: a side input's gate charge is not the block's VDD or VSS charge, and an
* edge of the ripple can switch several outputs one after another (s0, then the carry into bit 1, then
* s1 and co), so each window lasts until every output has settled (resim.py _windows).
*   vdd   supply (V)              tr   0-100 % input ramp (s)      cl   output load (F)
*   tw    window per edge (s)       twp  the window before tw (s; tw itself for the first)     vmid, vlo, vhi   delay and slew thresholds (V) of the Liberty under test
*   vs0 .. vs5   side-input levels (V)
* vo<j><k>: the level of other output o<j> at the end of window k.  Time step tw/500 as in edge_2side.sp.
.include point.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
* the input as a PWL, as in edge_2side.sp
Vin in 0 PWL(0 0 {tr} 0 {2*tr} {vdd} {tr+tw} {vdd} {2*tr+tw} 0)
Vs0 s0 0 {vs0}
Vs1 s1 0 {vs1}
Vs2 s2 0 {vs2}
Vs3 s3 0 {vs3}
Vs4 s4 0 {vs4}
Vs5 s5 0 {vs5}
Xdut in out s0 s1 s2 s3 s4 s5 o0 o1 o2 o3 vdd vss dut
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
.meas tran vo01 find v(o0) at={tr+tw}
.meas tran vo02 find v(o0) at={tr+2*tw}
.meas tran vo11 find v(o1) at={tr+tw}
.meas tran vo12 find v(o1) at={tr+2*tw}
.meas tran vo21 find v(o2) at={tr+tw}
.meas tran vo22 find v(o2) at={tr+2*tw}
.meas tran vo31 find v(o3) at={tr+tw}
.meas tran vo32 find v(o3) at={tr+2*tw}
* twp, the window before tw in resim.py's sequence: where the output (and each watched output) stands
* twp after the first edge.  Up to then this run is a run of window twp, so an output not at its rail
* there means no shorter window settles, and resim.py needs no run to prove it.
.meas tran voutp1 find v(out) at={tr+twp}
.meas tran vo0p1 find v(o0) at={tr+twp}
.meas tran vo1p1 find v(o1) at={tr+twp}
.meas tran vo2p1 find v(o2) at={tr+twp}
.meas tran vo3p1 find v(o3) at={tr+twp}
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
