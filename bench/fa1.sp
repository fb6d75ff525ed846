* ERAS independent bench: one full adder, inputs from ideal PWL sources, loaded outputs (the floor test).
* Written apart from eras/char; shares no code with it.  bench/ripple.py writes beside this deck:
*   point.inc  model section, .temp, the Magic-extracted netlist(s), the wrapper ".subckt fa a b ci s co vdd vss"
*              connecting the cell(s) by port name, and the parameters below;
*   stim.inc   the sources "Va a 0 PWL(...)", "Vb b 0 PWL(...)", "Vci ci 0 PWL(...)";
* and copies the kit's .spiceinit.
*   vdd  supply (V)    cl  load on S and CO (F)    tstep  largest time step (s)    tstop  end (s)
.include point.inc
.include stim.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Xfa a b ci s co vdd vss fa
Cs s 0 {cl}
Cco co 0 {cl}
.tran {tstep} {tstop} 0 {tstep}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt v(s) v(co)
.endc
.end
