* read_mc: read butterfly of one bit cell

* rails, wordline and bitlines
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl_drive 0 {vdd}
vbl bl_drive 0 {vdd}
vblb blb_drive 0 {vdd}
rwl wl_drive wl 100
rbl bl_drive bl 100
rblb blb_drive blb 100

xcell bl blb wl q qb vdd vss vdd vss sh_bitcell

* Break the loop through two bench resistors from one swept source. The
* forced node sees a milliohm and the released one a teraohm, and
* alterparam swaps them between the two sweeps of the same instance.
.param r_force_q=1m r_force_qb=1T
vforce force 0 0
rforce_q force q {r_force_q}
rforce_qb force qb {r_force_qb}

.dc vforce 0 {vdd} {vdd/400}

.control
run
wrdata curve_a.txt v(qb)
alterparam r_force_q=1T
alterparam r_force_qb=1m
reset
run
wrdata curve_b.txt v(q)
.endc

.end
