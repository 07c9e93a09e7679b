* Low-voltage current input for iin1: pin current I_S + I_in1 copied out of x
.subckt input pin x vbl pb vdd vss

* REGULATION
XPR nd pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2
* Twice the cascode gate generator top device at twice its current, so the
* pin sits at the generator foot. 1 nA rather than 0.5 nA doubles the pin
* pole against the 100 fF sensor, which sets the input bandwidth.
XNC nd vbl pin vss sg13_lv_nmos w=1.8u l=10u ng=6

* SINK AND COPY
* Sink and copy are the same seven 2/10 units with one gate, and the copy's
* drain c is held at the pin, so the copy equals the sink at any inversion
* level. 2/10 units keep the sink gate high enough for the pin's cascode
* in the low range: with 8/10 units the pin fell to 52 mV at 2 nA at
* typical and to 23 mV at fast_hot.
XS1A pin nd s1a vss sg13_lv_nmos w=2u l=10u
XS1B s1a nd s1b vss sg13_lv_nmos w=2u l=10u
XS1C s1b nd s1c vss sg13_lv_nmos w=2u l=10u
XS1D s1c nd s1d vss sg13_lv_nmos w=2u l=10u
XS1E s1d nd s1e vss sg13_lv_nmos w=2u l=10u
XS1F s1e nd s1f vss sg13_lv_nmos w=2u l=10u
XS1G s1f nd vss vss sg13_lv_nmos w=2u l=10u

XS2A c nd s2a vss sg13_lv_nmos w=2u l=10u
XS2B s2a nd s2b vss sg13_lv_nmos w=2u l=10u
XS2C s2b nd s2c vss sg13_lv_nmos w=2u l=10u
XS2D s2c nd s2d vss sg13_lv_nmos w=2u l=10u
XS2E s2d nd s2e vss sg13_lv_nmos w=2u l=10u
XS2F s2e nd s2f vss sg13_lv_nmos w=2u l=10u
XS2G s2f nd vss vss sg13_lv_nmos w=2u l=10u

* COPY DRAIN REGULATION
* A PMOS pair compares c with the pin and drives the gate g2 of the
* cascode that carries the copy from x. A 7-against-8 stack held the ratio
* only in weak inversion, and put 15 nA into x in the high range.
* The cascode's 1/16 keeps g2 clear of the mirror's floor at 2 nA and
* fast_hot, where a wider one leaks more than the copy carries, and still
* passes 100 nA at slow_cold under the pair's source.
XNX x g2 c vss sg13_lv_nmos w=0.5u l=8u
* Half the cascode source's current, 0.5 nA, from the master gate.
XPT cs pb vdd vdd sg13_lv_pmos w=2u l=8u
* 1/32 raises the pair's source so that its g2 side keeps 4 UT at 100 nA
* and slow_cold. The bodies on the rail raise the threshold further. The
* netlist rules keep lengths within 10 um, so each side is two 0.5/8 units
* in series; single 0.25/8 and 0.3/10 devices lost the loop bench's
* operating point at fast_hot.
XPAA pa pin cs vdd sg13_lv_pmos w=0.5u l=8u
XPAB ca pin pa vdd sg13_lv_pmos w=0.5u l=8u
XPBA pb2 c cs vdd sg13_lv_pmos w=0.5u l=8u
XPBB g2 c pb2 vdd sg13_lv_pmos w=0.5u l=8u
* Sixteen 0.5/10 units in series make each half of the mirror 1/320, the
* geometry that the mirror table of the architecture gives within 3% at
* 0.5 nA at fast_hot; eight 0.5/20 units left the copy at 0.98 of the sink
* there.
XNA00 ca ca na1 vss sg13_lv_nmos w=0.5u l=10u
XNA01 na1 ca na2 vss sg13_lv_nmos w=0.5u l=10u
XNA02 na2 ca na3 vss sg13_lv_nmos w=0.5u l=10u
XNA03 na3 ca na4 vss sg13_lv_nmos w=0.5u l=10u
XNA04 na4 ca na5 vss sg13_lv_nmos w=0.5u l=10u
XNA05 na5 ca na6 vss sg13_lv_nmos w=0.5u l=10u
XNA06 na6 ca na7 vss sg13_lv_nmos w=0.5u l=10u
XNA07 na7 ca na8 vss sg13_lv_nmos w=0.5u l=10u
XNA08 na8 ca na9 vss sg13_lv_nmos w=0.5u l=10u
XNA09 na9 ca na10 vss sg13_lv_nmos w=0.5u l=10u
XNA10 na10 ca na11 vss sg13_lv_nmos w=0.5u l=10u
XNA11 na11 ca na12 vss sg13_lv_nmos w=0.5u l=10u
XNA12 na12 ca na13 vss sg13_lv_nmos w=0.5u l=10u
XNA13 na13 ca na14 vss sg13_lv_nmos w=0.5u l=10u
XNA14 na14 ca na15 vss sg13_lv_nmos w=0.5u l=10u
XNA15 na15 ca vss vss sg13_lv_nmos w=0.5u l=10u
XNB00 g2 ca nb1 vss sg13_lv_nmos w=0.5u l=10u
XNB01 nb1 ca nb2 vss sg13_lv_nmos w=0.5u l=10u
XNB02 nb2 ca nb3 vss sg13_lv_nmos w=0.5u l=10u
XNB03 nb3 ca nb4 vss sg13_lv_nmos w=0.5u l=10u
XNB04 nb4 ca nb5 vss sg13_lv_nmos w=0.5u l=10u
XNB05 nb5 ca nb6 vss sg13_lv_nmos w=0.5u l=10u
XNB06 nb6 ca nb7 vss sg13_lv_nmos w=0.5u l=10u
XNB07 nb7 ca nb8 vss sg13_lv_nmos w=0.5u l=10u
XNB08 nb8 ca nb9 vss sg13_lv_nmos w=0.5u l=10u
XNB09 nb9 ca nb10 vss sg13_lv_nmos w=0.5u l=10u
XNB10 nb10 ca nb11 vss sg13_lv_nmos w=0.5u l=10u
XNB11 nb11 ca nb12 vss sg13_lv_nmos w=0.5u l=10u
XNB12 nb12 ca nb13 vss sg13_lv_nmos w=0.5u l=10u
XNB13 nb13 ca nb14 vss sg13_lv_nmos w=0.5u l=10u
XNB14 nb14 ca nb15 vss sg13_lv_nmos w=0.5u l=10u
XNB15 nb15 ca vss vss sg13_lv_nmos w=0.5u l=10u

* The cascode current also passes the sink, so an equal source returns it to x.
XPX x pb vdd vdd sg13_lv_pmos w=4u l=8u ng=2

* SINK GATE CAPACITOR
* The gate areas alone keep the loop from overshooting, but without this
* accumulation PMOS and its twins in the chains, ripple_10k rises by 7 pA
* at slow_cold.
XCD vss nd vss vss sg13_lv_pmos w=10u l=10u

* WIRE LOADS
XC1 nd vss cparasitic c=3f
XC2 x vss cparasitic c=5f
XC3 c vss cparasitic c=2f
XC4 g2 vss cparasitic c=2f
.ends input
