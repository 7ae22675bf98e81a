* trim code of the locked corners, for beta1 = 1 from the trim bench with the chopper running:
* 15 at ss_cold, 17 at tt, 19 at ff_hot. these corners can't carry a param of their own, so they
* are told apart by the supply. every other corner sets code itself (signoff/crossings.toml).
.param code={vdd < 1.14 ? 15 : (vdd > 1.26 ? 19 : 17)}
