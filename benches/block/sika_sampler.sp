sika_sampler block bench, top-plate load in hold
.include $ROOT/spice/sika_sampler.spice

* SUPPLIES AND LEVELS
* Every node but the driven pair sits at its working level through a DC
* source, so it is an AC ground.
vvss vss 0 0
vvdd vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vvcmi vcmi 0 0.35
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}

* HOLD CLOCKS
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph1c ph1c 0 0

* TOP AND BOTTOM PLATES
* Each top plate is driven together with its own bottom plate, so the
* sampling capacitor carries no current and the top-plate source sees only
* the load that the drawing adds.
vtopp topp 0 dc 0.35 ac 1
vbotp botp 0 dc {vdd/2} ac 1
vtopn topn 0 dc 0.35 ac 0
vbotn botn 0 dc {vdd/2} ac 0

xdut botp botn topp topn outp outn vcm vcmi ph1 ph1b ph1c vdd vss sika_sampler

.control
let pi2 = 2*3.14159265

* P SIDE
ac lin 1 1meg 1meg
let ctop_p_ff = -1e15*imag(i(vtopp))/(pi2*1e6)

* N SIDE
alter vtopp acmag = 0
alter vbotp acmag = 0
alter vtopn acmag = 1
alter vbotn acmag = 1
ac lin 1 1meg 1meg
let ctop_n_ff = -1e15*imag(i(vtopn))/(pi2*1e6)

* The first run's figure lies in its own plot, ac1
let ctop_p_ff = ac1.ctop_p_ff
let ctop_ff = ctop_p_ff
if ctop_n_ff > ctop_p_ff
  let ctop_ff = ctop_n_ff
end
let ctop_diff_ff = abs(ctop_p_ff - ctop_n_ff)
print ctop_p_ff ctop_n_ff ctop_ff ctop_diff_ff
.endc
.end
