* ls_stage2 base-bias mirror ratio

* 1 mA reference, CB bases held at 1.3 V
vsup vcc 0 {vdd}
iref vcc ibias 1m
vcb vcb 0 1.3

* common emitter returned through the series R of Lt (250 pH)
rem em 0 3.35

* collectors fed from the supply through the series R of the interstage feed (L1 and L2)
rcp vcc cpfeed 3.9
rcn vcc cnfeed 3.9
vcp cpfeed cp 0
vcn cnfeed cn 0

xdut bp bn em cp cn vcb ibias 0 vcc 0 ls_stage2

.control
op
let ice = (i(vcp) + i(vcn) - i(vcb)) / 2
let mirror_ratio = ice / 1m
print mirror_ratio
.endc
.end
