* Dawlet compression at 2.44 GHz
.include common.inc

Xcore rfin lg g src drn rfout tin vdet vdetref en tm tap iref vdd 0 dawlet_core
Xoff  rfin lg src drn rfout tin vdd 0 0 dawlet_offcore

* LEVELS
* Each level is held th, two and more of the gate bias's 150 ns recovery under a large signal.
* windows nw, nd in cycles
.param f0=2.44e9 th=300n tr=2n nw=48 nd=244 nlev=13 tmax=5p
* nlev: levels in Vlev
* dBm available, ramped over tr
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
* EMF peak sqrt(8 R P)
Brf vs 0 v=min(time/{tr},1)*sqrt(0.4*pow(10,v(lev)/10))*sin(2*pi*{f0}*time)
Rs vs rfin 50
Rl rfout 0 50
* en high from the start
.include amp_mode.inc
Ven en_s 0 dc {vdd}
Ren en_s en 1k

.csparam fc0={f0} thc={th} nwc={nw} ndc={nd} nlevc={nlev} tstop={nlev*th} tmaxc={tmax}
* Largest step 5 ps: at 20 ps Gear's damping read the gain 0.16 dB low, with a false expansion.
.option method=gear
.control
save v(rfout) v(g) v(lev) i(vsup)
tran 5p $&tstop 0 $&tmaxc
let osin = v(rfout)*sin(2*pi*fc0*time)
let ocos = v(rfout)*cos(2*pi*fc0*time)
let vg = v(g)
let is = i(vsup)
let vl = v(lev)
* one row a level
echo "* pin_dbm pout_dbm gain_db gain_early_db vg_mv isup_ma" > compression.dat
let settle_db = 0
let k = 0
while k lt nlevc
* windows: a last, b earlier
* A failed meas keeps its old value: each is set to a mark first and checked.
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
