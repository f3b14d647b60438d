* model_core: the tail current that the model takes, from the core alone (benches/model.tcl)
*
* The core (cell core: ref_scbeta + bias_dist) at the corner's supply and temperature, with
* the bench's 2 MHz two-phase clock, powered and enabled at 1.13 us as in the macro (its
* VDDA straight from the supply: the header drops under 5 mV). ITAIL1 and ICM1 feed one
* gm_cell with its inputs at the core's VCM and its outputs held at VCM, as in the biquad at
* rest; ITAIL2..4 and ICM2..4 end on copies of that cell's TAIL and ICM voltages, so every
* tail source sees its drain as in the biquad. meas/itail.tcl takes the means of the tail
* current, VCM and the TAIL voltage over the last 10 us (20 clock periods) and checks them
* against the 10 us before (settled).

vvdd vdda 0 pwl(0 0 1.13u 0 1.135u {vdd})
vck1 ck1 0 pulse(0 {vdd} 10n 5n 5n 225n 500n)
vck2 ck2 0 pulse(0 {vdd} 260n 5n 5n 225n 500n)
xcore vdda 0 ck1 ck2 vdda vbn ok it1 it2 it3 it4 ic1 ic2 ic3 ic4 vcm core
* the one cell: tail current measured in vt1
vt1 it1 tail1 0
xg vdda 0 vcm vcm outp outn tail1 ic1 vcm cm cm gm_cell
* outputs held at a copy of VCM (the VCM generator gives no current to them)
eop outp 0 vcm 0 1
eon outn 0 vcm 0 1
* the other tails and CMFB tails: their drains at the cell's TAIL and ICM voltages
et2 it2 0 tail1 0 1
et3 it3 0 tail1 0 1
et4 it4 0 tail1 0 1
ec2 ic2 0 ic1 0 1
ec3 ic3 0 ic1 0 1
ec4 ic4 0 ic1 0 1

.control
save i(vt1) v(vcm) v(tail1)
tran 5n 40u 0 20n
write model_core.raw i(vt1) v(vcm) v(tail1)
.endc
