* ls_stage3 base-bias mirror ratio

* 2 mA reference, CB bases held at 1.3 V, emitters returned through 2 ohm
vsup vcc 0 {vdd}
iref vcc ibias 2m
vcb vcb 0 1.3
rem em 0 2

* collectors fed from the supply through 10 ohm, the series R of the output feeds
rcp vcc cpfeed 10
rcn vcc cnfeed 10
vcp cpfeed cp 0
vcn cnfeed cn 0

xdut bp bn em cp cn vcb ibias 0 vcc 0 ls_stage3

.control
op
let ice = (i(vcp) + i(vcn) - i(vcb)) / 2
let mirror_ratio = ice / 2m
print mirror_ratio
.endc
.end
