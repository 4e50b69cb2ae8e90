* external class-E network
* Every inductor and capacitor carries Q = 15 at 2.5 GHz as a series
* resistance of X/15, which also applies at DC. The values come from the
* network search on the stack (doc/failures.rst): a drain load near 51 ohm,
* excess reactance near 28 ohm and a tank at loaded Q near 0.85.
.subckt network DRAIN FEED OUT VSS
+ lfeed=2.44n ltank=2.76n ctank=4.16p lmatch=0.450n cmatch=0.176p f0=2.5e9 qual=15

* DC feed
LFEED FEED feed_r {lfeed}
RFEED feed_r DRAIN {6.283185307*f0*lfeed/qual}

* series tank
LTANK DRAIN tank_a {ltank}
RTANKL tank_a tank_b {6.283185307*f0*ltank/qual}
CTANK tank_b tank_c {ctank}
RTANKC tank_c match {1/(6.283185307*f0*ctank*qual)}

* low-pass L-section, 50 ohm up to the drain load
CMATCH match match_c {cmatch}
RMATCHC match_c VSS {1/(6.283185307*f0*cmatch*qual)}
LMATCH match match_l {lmatch}
RMATCHL match_l OUT {6.283185307*f0*lmatch/qual}
.ends
