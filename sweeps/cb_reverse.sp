* Reversed CB base current of each stage's CB pair, 2.8 V, -40 to 125 C
.lib cornerHBT.lib hbt_bcs

* The bcs card reverses the most base current (typ and wcs reverse less at every
* temperature), so the sweep runs on it alone. Each CE is replaced by an emitter current
* source that follows the reference law (1 + 0.00296/K from 27 C), times 1.11 for the
* bcs resistors. The CB base follows the ls_cbbias level, 1.36 V - 0.85 mV/K from 27 C.
.param vdd=2.8
.param vfeed=0.15
.param vswing=0.6
.param fsig=32e9

* stage 1 CB pair, Nx 8 per side at 5 mA
vb1 b1 0 1.37
vc1p c1p 0 sin({vdd-vfeed} {-vswing} {fsig})
vc1n c1n 0 sin({vdd-vfeed} {vswing} {fsig})
xq1p c1p b1 e1p 0 npn13G2 Nx=8
xq1n c1n b1 e1n 0 npn13G2 Nx=8
ie1p e1p 0 sin(5m 0 {fsig})
ie1n e1n 0 sin(5m 0 {fsig})

* stage 2 CB pair, Nx 8 per side at 5 mA
vb2 b2 0 1.37
vc2p c2p 0 sin({vdd-vfeed} {-vswing} {fsig})
vc2n c2n 0 sin({vdd-vfeed} {vswing} {fsig})
xq2p c2p b2 e2p 0 npn13G2 Nx=8
xq2n c2n b2 e2n 0 npn13G2 Nx=8
ie2p e2p 0 sin(5m 0 {fsig})
ie2n e2n 0 sin(5m 0 {fsig})

* stage 3 CB pair, two Nx 8 instances per side at 7 mA each
vb3 b3 0 1.37
vc3p c3p 0 sin({vdd-vfeed} {-vswing} {fsig})
vc3n c3n 0 sin({vdd-vfeed} {vswing} {fsig})
xq3pa c3p b3 e3pa 0 npn13G2 Nx=8
xq3pb c3p b3 e3pb 0 npn13G2 Nx=8
xq3na c3n b3 e3na 0 npn13G2 Nx=8
xq3nb c3n b3 e3nb 0 npn13G2 Nx=8
ie3pa e3pa 0 sin(7m 0 {fsig})
ie3pb e3pb 0 sin(7m 0 {fsig})
ie3na e3na 0 sin(7m 0 {fsig})
ie3nb e3nb 0 sin(7m 0 {fsig})

.control
set num_threads=1
set irev_q1 = -1e9
set irev_q2 = -1e9
set irev_q3 = -1e9
set irev_s1 = -1e9
set irev_s2 = -1e9
set irev_s3 = -1e9
set nfail = 0

* quiescent
foreach tc -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  let law = 1.11*(1 + 0.00296*($tc - 27))
  let vbase = 1.36 - 0.00085*($tc - 27)
  let i1 = 5m*law
  let i2 = 5m*law
  let i7 = 7m*law
  option temp = $tc
  alter vb1 dc = vbase
  alter vb2 dc = vbase
  alter vb3 dc = vbase
  alter @ie1p[sin] = [ $&i1 0 32e9 ]
  alter @ie1n[sin] = [ $&i1 0 32e9 ]
  alter @ie2p[sin] = [ $&i2 0 32e9 ]
  alter @ie2n[sin] = [ $&i2 0 32e9 ]
  alter @ie3pa[sin] = [ $&i7 0 32e9 ]
  alter @ie3pb[sin] = [ $&i7 0 32e9 ]
  alter @ie3na[sin] = [ $&i7 0 32e9 ]
  alter @ie3nb[sin] = [ $&i7 0 32e9 ]
  op
  if length(i(vb1)) = 0
    set nfail = 1
  else
    let r1 = i(vb1)*1e6
    let r2 = i(vb2)*1e6
    let r3 = i(vb3)*1e6
    set r1 = $&r1
    set r2 = $&r2
    set r3 = $&r3
    echo quiescent $tc C: $r1 $r2 $r3 uA
    if $r1 > $irev_q1
      set irev_q1 = $r1
      set irev_q1_at = $tc
    end
    if $r2 > $irev_q2
      set irev_q2 = $r2
      set irev_q2_at = $tc
    end
    if $r3 > $irev_q3
      set irev_q3 = $r3
      set irev_q3_at = $tc
    end
  end
  destroy
end

* full swing
* 0.6 V peak at each collector in antiphase, 32 GHz, with the emitter current swinging
* 40 % against the collector voltage (6.7 mA peak into the stage-3 load line at 0.6 V).
* Heat follows the average power because the run is longer than the thermal time
* constant (about 5 ns for Nx 8).
foreach tc -40 -25 -10 5 20 35 50 65 80 95 110 125
  let law = 1.11*(1 + 0.00296*($tc - 27))
  let vbase = 1.36 - 0.00085*($tc - 27)
  let i1 = 5m*law
  let i2 = 5m*law
  let i7 = 7m*law
  let a1 = 0.4*i1
  let a2 = 0.4*i2
  let a7 = 0.4*i7
  let na1 = -a1
  let na2 = -a2
  let na7 = -a7
  option temp = $tc
  alter vb1 dc = vbase
  alter vb2 dc = vbase
  alter vb3 dc = vbase
  alter @ie1p[sin] = [ $&i1 $&a1 32e9 ]
  alter @ie1n[sin] = [ $&i1 $&na1 32e9 ]
  alter @ie2p[sin] = [ $&i2 $&a2 32e9 ]
  alter @ie2n[sin] = [ $&i2 $&na2 32e9 ]
  alter @ie3pa[sin] = [ $&i7 $&a7 32e9 ]
  alter @ie3pb[sin] = [ $&i7 $&a7 32e9 ]
  alter @ie3na[sin] = [ $&i7 $&na7 32e9 ]
  alter @ie3nb[sin] = [ $&i7 $&na7 32e9 ]
  tran 1p 20n 12n
  if length(time) < 2
    set nfail = 1
  else
    meas tran s1 avg i(vb1) from=12.5n to=19.9n
    meas tran s2 avg i(vb2) from=12.5n to=19.9n
    meas tran s3 avg i(vb3) from=12.5n to=19.9n
    let r1 = s1*1e6
    let r2 = s2*1e6
    let r3 = s3*1e6
    set r1 = $&r1
    set r2 = $&r2
    set r3 = $&r3
    echo swing $tc C: $r1 $r2 $r3 uA
    if $r1 > $irev_s1
      set irev_s1 = $r1
      set irev_s1_at = $tc
    end
    if $r2 > $irev_s2
      set irev_s2 = $r2
      set irev_s2_at = $tc
    end
    if $r3 > $irev_s3
      set irev_s3 = $r3
      set irev_s3_at = $tc
    end
  end
  destroy
end

* worst per stage, positive is current leaving the CB bases of both sides
echo irev_quiescent_stage1_ua = $irev_q1 at $irev_q1_at C
echo irev_quiescent_stage2_ua = $irev_q2 at $irev_q2_at C
echo irev_quiescent_stage3_ua = $irev_q3 at $irev_q3_at C
echo irev_swing_stage1_ua = $irev_s1 at $irev_s1_at C
echo irev_swing_stage2_ua = $irev_s2 at $irev_s2_at C
echo irev_swing_stage3_ua = $irev_s3 at $irev_s3_at C
let w1 = max($irev_q1, $irev_s1)
let w2 = max($irev_q2, $irev_s2)
let w3 = max($irev_q3, $irev_s3)
echo irev_stage1_ua = $&w1
echo irev_stage2_ua = $&w2
echo irev_stage3_ua = $&w3
if $nfail > 0
  echo cb_reverse: a simulation point failed
  quit 1
end
quit 0
.endc
.end
