* external class-E network
* Every inductor and capacitor carries Q = 15 at 2.5 GHz as a series
* resistance of X/15, which also applies at DC. The values come from the
* stage search's chosen point (Recorded runs, Stage search): a 25 ohm drain
* load, 160 ohm of excess reactance, a tank at loaded Q 1.2 and a 4 nH feed.
.subckt network DRAIN FEED OUT VSS
+ lfeed=4.0n ltank=13.687n ctank=2.1221p cmatch=1.2732p f0=2.5e9 qual=15

* DC feed
LFEED FEED feed_r {lfeed}
RFEED feed_r DRAIN {6.283185307*f0*lfeed/qual}

* series tank
* The tank inductor also holds the series arm of the L-section, 50 ohm down
* to the 25 ohm drain load, so only the match's shunt capacitor stands apart.
LTANK DRAIN tank_a {ltank}
RTANKL tank_a tank_b {6.283185307*f0*ltank/qual}
CTANK tank_b tank_c {ctank}
RTANKC tank_c OUT {1/(6.283185307*f0*ctank*qual)}

* shunt capacitor of the L-section, at the load
CMATCH OUT match_c {cmatch}
RMATCHC match_c VSS {1/(6.283185307*f0*cmatch*qual)}
.ends
