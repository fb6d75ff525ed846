* ERAS independent bench: a 4-bit ripple-carry adder, every input through a driver inverter.
* Written apart from eras/char; shares no code with it.  bench/ripple.py writes beside this deck:
*   point.inc  model section, .temp, the Magic-extracted netlists, two wrappers connecting the cells by
*              port name -- ".subckt fa a b ci s co vdd vss" (one full adder) and ".subckt drv in out vdd vss"
*              (the driver inverter) -- and the parameters below;
*   stim.inc   one PWL source per input, "Vp<x> p<x> 0 PWL(...)", carrying the complement of the bit
*              (the driver inverts it);
* and copies the kit's .spiceinit (OSDI models, PDK=ihp-sg13g2).
*   vdd   supply of the adders and of the drivers (V)     cl    load on S0..S3 and CO3 (F)
*   tstep largest time step (s)     tstop  end (s)        t0, t1  the window the energy is integrated over (s)
.include point.inc
.include stim.inc
* the adders and the drivers on separate sources, so that each one's energy is seen
Vadd vadd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0
Xda0 pa0 a0 vdrv vss drv
Xda1 pa1 a1 vdrv vss drv
Xda2 pa2 a2 vdrv vss drv
Xda3 pa3 a3 vdrv vss drv
Xdb0 pb0 b0 vdrv vss drv
Xdb1 pb1 b1 vdrv vss drv
Xdb2 pb2 b2 vdrv vss drv
Xdb3 pb3 b3 vdrv vss drv
Xdc0 pci0 ci0 vdrv vss drv
* carry out of bit i is the carry in of bit i+1
Xfa0 a0 b0 ci0 s0 c1 vadd vss fa
Xfa1 a1 b1 c1 s1 c2 vadd vss fa
Xfa2 a2 b2 c2 s2 c3 vadd vss fa
Xfa3 a3 b3 c3 s3 co3 vadd vss fa
Cs0 s0 0 {cl}
Cs1 s1 0 {cl}
Cs2 s2 0 {cl}
Cs3 s3 0 {cl}
Cco3 co3 0 {cl}
.tran {tstep} {tstop} 0 {tstep}
* charge delivered by each supply over the counted periods (negative: the current leaves the + node)
.meas tran qadd integ i(vadd) from={t0} to={t1}
.meas tran qdrv integ i(vdrv) from={t0} to={t1}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt v(s0) v(s1) v(s2) v(s3) v(co3)
.endc
.end
