* ==============================================================================
* garpix_bias.spice : tail and bleeder bias from the ibias reference
* ==============================================================================
* The bleeder reference is taken from a replica of one tail unit whose drain is
* held at the stage-1 tail level by one finger of the input pair, gated at
* vreset. The bleeders then carry 3/4 of what the tails really carry, whatever
* the tail VDS does over process, supply and temperature. The ibias line is
* the tail gate line itself.

.subckt garpix_bias ibias vreset vbp vdd vss

* reference diode
* A hit kicks the ibias line through the Cgd of 16 tail units, about 1.5 pF of
* gate in all, and only the reference current sets the line's conductance.
* Four units at 1 uA bring its recovery near 50 ns at 0 C, against 180 ns with
* one unit at 0.25 uA.
Xref    ibias  ibias  vss    vss  sg13_lv_nmos w=16u  l=4u   ng=4 as=3.64p ad=3.64p ps=21.82u pd=21.82u  $ four tail units at 1 uA

* replica tail
Xrtail  rtail  ibias  vss    vss  sg13_lv_nmos w=4u   l=4u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit of the stage tails
Xrin    vbp    vreset rtail  vss  sg13_lv_nmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ one stage-1 pair finger at its own current, so rtail sits at the tail level

* bleeder reference
Xpdio   vbp    vbp    vdd    vdd  sg13_lv_pmos w=0.6u l=4u   ng=4 as=0.14p ad=0.14p ps=2.57u pd=2.57u    $ four quarter units of the stage bleeders

Xw_rtail rtail vss    cparasitic c=0.5f

.ends garpix_bias
