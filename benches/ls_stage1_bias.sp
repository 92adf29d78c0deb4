* ls_stage1 base-bias mirror ratio

* 1 mA reference, CB bases held at 1.3 V
vsup vcc 0 {vdd}
iref vcc ibias 1m
vcb vcb 0 1.3

* emitters returned through the series R of Le (58 pH) and the shared Lt (250 pH)
rep ep tail 0.78
ren en tail 0.78
rtail tail 0 3.35

* collectors fed from the supply through the series R of the interstage feed (L1 and L2)
rcp vcc cpfeed 10
rcn vcc cnfeed 10
vcp cpfeed cp 0
vcn cnfeed cn 0

xdut bp bn ep en cp cn vcb ibias 0 vcc 0 ls_stage1

.control
op
let ice = (i(vcp) + i(vcn) - i(vcb)) / 2
let mirror_ratio = ice / 1m
print mirror_ratio
.endc
.end
