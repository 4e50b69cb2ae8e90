* external class-E network
* Every inductor and capacitor carries Q = 15 at 2.5 GHz as a series
* resistance of X/15, which also applies at DC. The values come from the
* stage search's chosen point (Recorded runs, Stage search): a 50 ohm drain
* load, 40 ohm of excess reactance, a tank at loaded Q 0.4 and a 9 nH feed.
* The drain load is the 50 ohm load itself, so no match stands between them
* and cmatch is zero.
.subckt network DRAIN FEED OUT VSS
+ lfeed=9.0n ltank=3.8197n ctank=3.1831p cmatch=0 f0=2.5e9 qual=15

* DC feed
LFEED FEED feed_r {lfeed}
RFEED feed_r DRAIN {6.283185307*f0*lfeed/qual}

* series tank
LTANK DRAIN tank_a {ltank}
RTANKL tank_a tank_b {6.283185307*f0*ltank/qual}
CTANK tank_b tank_c {ctank}
RTANKC tank_c OUT {1/(6.283185307*f0*ctank*qual)}
.ends
