* Output summing mirror: returns I_0' - (I_0 + I_sum) out of iout
.subckt outsum sum out vss

* CLASS-A MIRROR
* I_0 of 4 nA stands in sum, so the diode stays on for I_sum down to -3.2 nA.
* The 2/80 stack keeps sum near vcm, where the OTA2 and OTA3 loads see the
* same drain voltage as OTA1 on x. The diode is 1% shorter than the copy to
* take up the DIBL between sum and the 0.3 V output.
XD1A sum sum d1a vss sg13_lv_nmos w=2u l=9.9u
XD1B d1a sum d1b vss sg13_lv_nmos w=2u l=9.9u
XD1C d1b sum d1c vss sg13_lv_nmos w=2u l=9.9u
XD1D d1c sum d1d vss sg13_lv_nmos w=2u l=9.9u
XD1E d1d sum d1e vss sg13_lv_nmos w=2u l=9.9u
XD1F d1e sum d1f vss sg13_lv_nmos w=2u l=9.9u
XD1G d1f sum d1g vss sg13_lv_nmos w=2u l=9.9u
XD1H d1g sum vss vss sg13_lv_nmos w=2u l=9.9u

XD2A out sum d2a vss sg13_lv_nmos w=2u l=10u
XD2B d2a sum d2b vss sg13_lv_nmos w=2u l=10u
XD2C d2b sum d2c vss sg13_lv_nmos w=2u l=10u
XD2D d2c sum d2d vss sg13_lv_nmos w=2u l=10u
XD2E d2d sum d2e vss sg13_lv_nmos w=2u l=10u
XD2F d2e sum d2f vss sg13_lv_nmos w=2u l=10u
XD2G d2f sum d2g vss sg13_lv_nmos w=2u l=10u
XD2H d2g sum vss vss sg13_lv_nmos w=2u l=10u

* WIRE LOADS
XC1 sum vss cparasitic c=5f
.ends outsum
