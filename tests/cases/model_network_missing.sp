* external network with the tank capacitor's value left out
.subckt network DRAIN FEED OUT VSS
+ lfeed=4.0n ltank=13.687n cmatch=1.2732p f0=2.5e9 qual=15
LFEED FEED DRAIN {lfeed}
.ends
