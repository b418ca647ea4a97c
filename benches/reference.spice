* Derlo bench references
* The testbenches feed IBIAS through this PMOS mirror, because a real reference has finite
* compliance. An ideal current source would drive the pin far above VDD while EN is low.
* tloss starts a loss of the current: it falls to zero in 1 us, stays there 5 us and returns in
* 1 us. Its default lies beyond every run.
.subckt ibias_reference ibias supply vss params: iref=4u delay=1n tloss=1
* reference branch on its own copy of the supply
Esup sup vss supply vss 1
Iref rg vss dc {iref} pwl(0 0 {delay} 0 {delay + 10n} {iref} {tloss} {iref} {tloss + 1u} 0
+ {tloss + 6u} 0 {tloss + 7u} {iref})
Xrd rg rg sup sup sg13_hv_pmos w=2u l=4u

* output device, its source on the bench's supply
Xro ibias rg supply supply sg13_hv_pmos w=2u l=4u
.ends

* the corner's R, C and Rz
* Bare copies of derlo_rc's units, for the ideal period 2RC. mm_ok=0 makes each kit draw return its
* mean: in a mismatch sample the copies keep the shift that every rhigh unit of this geometry gets
* (the kit's rhigh draw has a mean of one standard deviation) and no random part of their own, so
* the IP's own R and C mismatch counts as error. Keep the geometry equal to derlo_rc's.
.subckt ideal_r a b bn
XRa a  ra bn rhigh w=1.4u l=121.2u mm_ok=0
XRb ra rb bn rhigh w=1.4u l=121.2u mm_ok=0
XRc rb rc bn rhigh w=1.4u l=121.2u mm_ok=0
XRd rc b  bn rhigh w=1.4u l=121.2u mm_ok=0
.ends

.subckt ideal_c top bot
XCa top bot cap_cmim w=40.78u l=40.78u mm_ok=0
XCb top bot cap_cmim w=40.78u l=40.78u mm_ok=0
XCc top bot cap_cmim w=40.78u l=40.78u mm_ok=0
XCd top bot cap_cmim w=40.78u l=40.78u mm_ok=0
.ends

.subckt ideal_rz a b bn
XZa a  za bn rsil w=0.5u l=26u mm_ok=0
XZb za zb bn rsil w=0.5u l=26u mm_ok=0
XZc zb zc bn rsil w=0.5u l=26u mm_ok=0
XZd zc b  bn rsil w=0.5u l=26u mm_ok=0
.ends

* EN as an SoC drives it
* A gate on the IP's own supply drives the pin through a series resistance, as a pad or a core
* gate would, so that EN has real edges and follows VDD while VDD ramps. The input takes the
* bench's stimulus at EN's own sense. The output stage is an ordinary 2u/1u gate; rs stands for
* the pad's or the route's resistance.
.subckt en_driver in out supply vss params: rs=1k
Xp1 inb in supply supply sg13_hv_pmos w=0.6u l=0.4u
Xn1 inb in vss vss sg13_hv_nmos w=0.3u l=0.45u
Xp2 drv inb supply supply sg13_hv_pmos w=2u l=0.4u
Xn2 drv inb vss vss sg13_hv_nmos w=1u l=0.45u
Rs drv out {rs}
.ends
