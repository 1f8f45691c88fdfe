* photodiode: the optical source as the benches see it (bench library, not the IP).
* A 300 fF photodiode with a 100 fF pad, behind a 500 pH bondwire of Q 10 at
* 1 GHz (0.314 ohm = 2 pi 1 GHz 500 pH / 10) into the macro's input.
* The photocurrent itself is the bench's own source into node pd (current
* flowing into pd is light), so that ac and .noise can name it.
.subckt photodiode pd in
Cpd  pd 0 300f     $ photodiode junction
Cpad pd 0 100f     $ its bond pad
Lbw  pd bw 500p    $ bondwire
Rbw  bw in 0.314   $ bondwire loss, Q 10 at 1 GHz
.ends photodiode
