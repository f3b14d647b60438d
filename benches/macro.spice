* macro.spice: the whole-macro harness that the transient benches include.
*
* The supply follows the corner ({vdd}); the bench's two-phase 2 MHz clock (CK1 high for
* 225 ns from 10 ns, CK2 from 260 ns, 5 ns edges: about 20 ns of non-overlap); EN rises
* at 1.13 us, mid-phase (design review, lesser findings); the inputs ride on the macro's
* own VCM, their difference being the node vdiff that each bench defines; each output
* carries its fixed 0.1 pF load (design review DR-2). seq_wake is chosen by the bench.

.include ../spice/tunella.spice

vvdd vdd 0 {vdd}
vck1 ck1 0 pulse(0 {vdd} 10n 5n 5n 225n 500n)
vck2 ck2 0 pulse(0 {vdd} 260n 5n 5n 225n 500n)
ven en 0 pwl(0 0 1.13u 0 1.135u {vdd})
binp inp 0 V = V(vcm) + 0.5*V(vdiff)
binn inn 0 V = V(vcm) - 0.5*V(vdiff)
xdut vdd 0 ck1 ck2 en inp inn outp outn vcm ready tunella
cloadp outp 0 0.1p
cloadn outn 0 0.1p
