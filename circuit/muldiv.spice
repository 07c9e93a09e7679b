* Current-mode multiplier/divider, I_out = I_in1*I_in2/I_B1
.subckt muldiv iin1 iin2 ib1_in ib1_out iout iref range vdd vss

xbias iref range ib1_out iin2 ib3 iin1 x sum iout vcm vbl lo vdd vss bias
xinput iin1 x vbl iref vdd vss input
xtails ib1_in iin2 ib3 tail1 tail2 tail3 vbl iref vdd vss tails

* SIGN CHAIN
xota1 vcm x tail1 x range lo vss ota
xota2 x vcm tail2 sum range lo vss ota
xota3 vcm x tail3 sum range lo vss ota

xoutsum sum iout vss outsum
.ends muldiv
