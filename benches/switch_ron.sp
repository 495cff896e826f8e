* on-resistance of tgate and tgate_bs from 0.3 to 0.85 v: 10 ua drawn out of b while on
Vdd vdd 0 {vdd}
Vck  ck0  0 pwl(0 0 60n 0 60.5n {vdd})
Vckb ckb0 0 pwl(0 {vdd} 60n {vdd} 60.5n 0)
Rck  ck0  ck  50
Rckb ckb0 ckb 50
.include ../cells/tgate.spice
.include ../cells/tgate_bs.spice
* one level
.subckt ronfix ck ckb vdd vss bbs btg lvl=0.5
Va  a   vss {lvl}
Rbs bbs a 10meg
Cbs bbs vss 50f
Ibs bbs vss pwl(0 0 150n 0 151n 10u)
Xbs a bbs ck ckb vdd vss tgate_bs
Rtg btg a 10meg
Ctg btg vss 50f
Itg btg vss pwl(0 0 150n 0 151n 10u)
Xtg a btg ck ckb vdd vss tgate
.ends ronfix
X0  ck ckb vdd 0 b0  t0  ronfix lvl=0.30
X1  ck ckb vdd 0 b1  t1  ronfix lvl=0.35
X2  ck ckb vdd 0 b2  t2  ronfix lvl=0.40
X3  ck ckb vdd 0 b3  t3  ronfix lvl=0.45
X4  ck ckb vdd 0 b4  t4  ronfix lvl=0.50
X5  ck ckb vdd 0 b5  t5  ronfix lvl=0.55
X6  ck ckb vdd 0 b6  t6  ronfix lvl=0.60
X7  ck ckb vdd 0 b7  t7  ronfix lvl=0.65
X8  ck ckb vdd 0 b8  t8  ronfix lvl=0.70
X9  ck ckb vdd 0 b9  t9  ronfix lvl=0.75
X10 ck ckb vdd 0 b10 t10 ronfix lvl=0.80
X11 ck ckb vdd 0 b11 t11 ronfix lvl=0.85
.control
set num_threads = 1
tran 0.1n 250n
set lvls = ( 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 )
set k = 1
set bsmax = 0
set tgmax = 0
echo "level_v  ron_tgate_bs_ohm  ron_tgate_ohm"
foreach i 0 1 2 3 4 5 6 7 8 9 10 11
  meas tran mb1 avg v(b$i) from=140n to=149n
  meas tran mb2 avg v(b$i) from=240n to=249n
  meas tran mt1 avg v(t$i) from=140n to=149n
  meas tran mt2 avg v(t$i) from=240n to=249n
  let rbs = (mb1 - mb2)/10u
  let rtg = (mt1 - mt2)/10u
  echo "$lvls[$k]  $&rbs  $&rtg"
  if $i < 11
    if rbs > $bsmax
      set bsmax = "$&rbs"
    end
    if rtg > $tgmax
      set tgmax = "$&rtg"
    end
  else
    let ron_tg_vcmi_ohm = rtg
  end
  let kn = $k + 1
  set k = "$&kn"
end
let ron_bs_max_ohm = $bsmax
let ron_tg_mid_ohm = $tgmax
print ron_bs_max_ohm ron_tg_vcmi_ohm ron_tg_mid_ohm
.endc
.end
