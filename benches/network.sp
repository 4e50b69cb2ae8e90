* external class-E network
* Every inductor and capacitor carries Q = 15 at 2.5 GHz as a series
* resistance of X/15, which also applies at DC.
.subckt network DRAIN FEED OUT VSS
+ lfeed=2.44n ltank=2.40n ctank=6.64p lmatch=1.53n cmatch=1e-18 cout=0.957p f0=2.5e9 qual=15

* DC feed
LFEED FEED feed_r {lfeed}
RFEED feed_r DRAIN {6.283185307*f0*lfeed/qual}

* series tank
LTANK DRAIN tank_a {ltank}
RTANKL tank_a tank_b {6.283185307*f0*ltank/qual}
CTANK tank_b tank_c {ctank}
RTANKC tank_c match {1/(6.283185307*f0*ctank*qual)}

* low-pass L-section between the drain load and 50 ohm
CMATCH match match_c {cmatch}
RMATCHC match_c VSS {1/(6.283185307*f0*cmatch*qual)}
LMATCH match match_l {lmatch}
RMATCHL match_l OUT {6.283185307*f0*lmatch/qual}
COUT OUT out_c {cout}
ROUTC out_c VSS {1/(6.283185307*f0*cout*qual)}
.ends
