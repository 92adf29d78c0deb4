* ls_cbbias bias point: CB base offsets above the replica VBE

vsup vcc 0 {vdd}
xdut iref vcb1 vcb2 vcb3 vcc 0 ls_cbbias

* icb as the reference makes it, a flat 1 V over rsil (200 uA at tt)
vflat flat 0 1.0
xrflat flat 0 0 rsil w=1u l=720u
fref vcc iref vflat -1

* CB base currents
ib1 vcb1 0 25u
ib2 vcb2 0 25u
ib3 vcb3 0 50u

.control
op
let iref_ua = -i(vflat)*1e6
let off1_mv = (v(vcb1) - v(xdut.nb1))*1e3
let off2_mv = (v(vcb2) - v(xdut.nb2))*1e3
let off3_mv = (v(vcb3) - v(xdut.nb3))*1e3
let vcb1_mv = v(vcb1)*1e3
let vcb2_mv = v(vcb2)*1e3
let vcb3_mv = v(vcb3)*1e3
print iref_ua off1_mv off2_mv off3_mv vcb1_mv vcb2_mv vcb3_mv
.endc
.end
