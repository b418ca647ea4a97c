* Derlo bench reference current
* The testbenches feed IBIAS through this PMOS mirror, because a real reference has finite
* compliance. An ideal current source would drive the pin far above VDD while EN is low.
.subckt ibias_reference ibias supply vss params: iref=4u delay=1n
* reference branch on its own copy of the supply
Esup sup vss supply vss 1
Iref rg vss dc {iref} pwl(0 0 {delay} 0 {delay + 10n} {iref})
Xrd rg rg sup sup sg13_hv_pmos w=2u l=4u

* output device, its source on the bench's supply
Xro ibias rg supply supply sg13_hv_pmos w=2u l=4u
.ends
