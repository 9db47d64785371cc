* Dawlet compression: input power stepped through 1 dB compression at 2.44 GHz, amplifier mode
* The record behind the datasheet's compression curve (make compression: tt, schematic core; a record too
* long for CI, not a sign-off row). A 2.44 GHz tone from 50 ohm into rfin, 50 ohm on rfout; its available
* power steps through the levels below, each held th; the output's fundamental is read over the last nw
* whole cycles of each hold, and again over nw cycles ending nd cycles earlier, which shows whether the
* level had settled (the bias's slow shift under a large signal included).
* The deck writes, in its working folder, for tools/compression.py (run after it):
*   compression.dat  one row a level: pin_dbm (available input power), pout_dbm (the fundamental into
*                    50 ohm), gain_db (transducer gain, 20 log(2 Vout/Vemf), as the function bench),
*                    gain_early_db (the same, nd cycles earlier), vg_mv (M1's gate, mean), isup_ma
*                    (supply current, mean), over the level's last window
* and prints gain_small_db (the lowest level's gain), settle_db (the largest |gain_db - gain_early_db| of
* any level), pin_end_dbm and compression_end_db (the last level's gain below gain_small_db).
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore

* Hold and windows. Under a large signal M1's gate (fed from the bias through Rfeed, 20 kOhm, into Cblk and
* Ct) shifts by a few mV at each step and recovers with a time constant near 150 ns; th is two of them
* and more (a hand run held -5 dBm for 500 ns: the gain moved 0.04 dB in all, under 0.005 dB after
* 300 ns). Held 600 ns instead, every level's gain moved 0.002 dB or less and p1db_in_dbm 0.005 dB (runs of
* 2026-12-25 at tt, schematic: settle_db 0.0019 at 300 ns, 0.0004 at 600 ns). nw = 48 cycles (19.7 ns);
* nd = 244 cycles (100 ns) between the two windows.
.param f0=2.44e9 th=300n tr=2n nw=48 nd=244 nlev=13 tmax=5p
* nlev: the levels' count in Vlev's table below.
* Levels, dBm available from the source: coarse below compression, 1 dB steps through it, to about 3 dB of
* compression (a hand run of 2026-12-25 at tt: 1.1 dB at -10 dBm, 3.4 dB at -5 dBm). The level ramps to
* the next in dB over tr (about 5 cycles), at the start of each hold.
Vlev lev 0 pwl(
+ 0           -30  {th}     -30
+ {th+tr}     -22  {2*th}   -22
+ {2*th+tr}   -18  {3*th}   -18
+ {3*th+tr}   -15  {4*th}   -15
+ {4*th+tr}   -13  {5*th}   -13
+ {5*th+tr}   -12  {6*th}   -12
+ {6*th+tr}   -11  {7*th}   -11
+ {7*th+tr}   -10  {8*th}   -10
+ {8*th+tr}    -9  {9*th}    -9
+ {9*th+tr}    -8  {10*th}   -8
+ {10*th+tr}   -7  {11*th}   -7
+ {11*th+tr}   -6  {12*th}   -6
+ {12*th+tr}   -5  {13*th}   -5 )
* The source: EMF peak sqrt(8 R P) = sqrt(0.4 10^(dBm/10)) V for R = 50 ohm (-30 dBm: 20 mV), switched
* on over tr from the operating point, through 50 ohm.
Brf vs 0 v=min(time/{tr},1)*sqrt(0.4*pow(10,v(lev)/10))*sin(2*pi*{f0}*time)
Rs vs rfin 50
Rl rfout 0 50
* en high through 1 kohm from the start: the transient starts from the operating point, the settled
* bias (as the power bench); tm and tap low (amp_mode.inc).
.include amp_mode.inc
Ven en_s 0 dc {vdd}
Ren en_s en 1k

.csparam fc0={f0} thc={th} nwc={nw} ndc={nd} nlevc={nlev} tstop={nlev*th} tmaxc={tmax}
* gear, as the other transients (the kit's MOS); a fixed largest step tmax of 5 ps, 82 points a cycle (hand
* runs of 2026-12-25 at tt, 40 ns holds): against 2.5 ps every level's gain moves 0.005 dB or less, and the
* lowest level's, 13.291 dB, is S21 at 2.44 GHz (13.292 dB, sparam on the schematic); 10 ps reads 0.024 dB
* low in a fifth less time, 20 ps 0.16 dB low with a false expansion.
.option method=gear
.control
save v(rfout) v(g) v(lev) i(vsup)
tran 5p $&tstop 0 $&tmaxc
let osin = v(rfout)*sin(2*pi*fc0*time)
let ocos = v(rfout)*cos(2*pi*fc0*time)
let vg = v(g)
let is = i(vsup)
let vl = v(lev)
echo "* pin_dbm pout_dbm gain_db gain_early_db vg_mv isup_ma" > compression.dat
let settle_db = 0
let k = 0
while k lt nlevc
* Window a: the hold's last nw cycles; window b: nw cycles ending nd cycles earlier. A failed meas keeps
* its old value: each is set to a mark first and checked.
  let ta2 = (k + 1)*thc
  let ta1 = ta2 - nwc/fc0
  let tb2 = ta2 - ndc/fc0
  let tb1 = tb2 - nwc/fc0
  let qas = 1e30
  let qac = 1e30
  let qbs = 1e30
  let qbc = 1e30
  let pin = 1e30
  let vgm = 1e30
  let ism = 1e30
  meas tran qas avg osin from=$&ta1 to=$&ta2
  meas tran qac avg ocos from=$&ta1 to=$&ta2
  meas tran qbs avg osin from=$&tb1 to=$&tb2
  meas tran qbc avg ocos from=$&tb1 to=$&tb2
  meas tran pin avg vl from=$&ta1 to=$&ta2
  meas tran vgm avg vg from=$&ta1 to=$&ta2
  meas tran ism avg is from=$&ta1 to=$&ta2
  let bad = (qas gt 1e29) + (qac gt 1e29) + (qbs gt 1e29) + (qbc gt 1e29) + (pin gt 1e29) + (vgm gt 1e29) + (ism gt 1e29)
  if bad gt 0
    echo "compression: a measure failed at level $&k"
    quit 1
  end
  let vemf = sqrt(0.4*10^(pin/10))
  let vouta = 2*sqrt(qas^2 + qac^2)
  let voutb = 2*sqrt(qbs^2 + qbc^2)
  let pout = 10*log10(vouta^2/100/1e-3)
  let ga = 20*log10(2*vouta/vemf)
  let gb = 20*log10(2*voutb/vemf)
  let vgmv = vgm*1e3
  let isma = -ism*1e3
  echo "$&pin $&pout $&ga $&gb $&vgmv $&isma" >> compression.dat
  if k eq 0
    let gain_small_db = ga
  end
  let dg = abs(ga - gb)
  if dg gt settle_db
    let settle_db = dg
  end
  let k = k + 1
end
let pin_end_dbm = pin
let compression_end_db = gain_small_db - ga
print gain_small_db settle_db pin_end_dbm compression_end_db
.endc
.end
