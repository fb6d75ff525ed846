* ERAS independent re-simulation bench: a one-input, one-output cell; the input rises, then falls.
* Written apart from eras/char; shares no code with it.  bench/resim.py writes point.inc beside this deck
* (.lib <kit>/cornerMOSlv.lib <section>, .temp, .include of the Magic-extracted netlist, a wrapper
* ".subckt dut in out vdd vss" connecting the extracted cell by port name, and the parameters below)
* and copies the kit's .spiceinit (OSDI models, PDK=ihp-sg13g2) next to it.
*   vdd   supply (V)              tr   0-100 % input ramp (s)      cl   output load (F)
*   tw    window per edge (s)       twp  the window before tw (s; tw itself for the first)     vmid, vlo, vhi   delay and slew thresholds (V) of the Liberty under test
.include point.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PULSE(0 {vdd} {tr} {tr} {tr} {tw-tr} {4*tw})
Xdut in out vdd vss dut
Cl out 0 {cl}
.tran {tw/5000} {tr+2.01*tw} 0 {tw/5000}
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
* twp, the window before tw in resim.py's sequence: where the output (and each watched output) stands
* twp after the first edge.  Up to then this run is a run of window twp, so an output not at its rail
* there means no shorter window settles, and resim.py needs no run to prove it.
.meas tran voutp1 find v(out) at={tr+twp}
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
