OVERT clamp loop gain
.include ../cells/clamp_amp.spice
.include ../cells/clamp_stack.spice
.include ../cells/rect_chain.spice
.include ../cells/match.spice
.include ../cells/pg_divider.spice
.include ../cells/pg_bias.spice
.include ../cells/pg_comparator.spice
.include ../cells/level_shifter.spice
.include ../cells/pg_buffer.spice
.include ../cells/pg_guard.spice
.include ../cells/load_sink.spice
.include ../models/coil.spice
.param feed=20u

* Rectifier with the carrier off, so VOUT sees the chain's capacitance through its
* devices, and a current source stands for the chain's average output current
rsource rfin 0 50
xcoil rfin rfc coil
xmatch rfin rfc 0 match
xchain rfc vout 0 rect_chain
ifeed 0 vout {feed}

* Detector and idle sink on VOUT, wired as in overt_top
xdivider vout tap pgb_v 0 pg_divider
xpgbias vout ibp 0 pg_bias
xcomparator vout tap vref ibp pg_v pgb_v 0 pg_comparator
xshifter pg_v pgb_v vout vddt pg 0 level_shifter
xbuffer pg_v vout pgv 0 pg_buffer
xguard vout pg_v pgv tap ibp 0 pg_guard
xsink vout iref code0 code1 code2 code3 vddt 0 load_sink
cwvout vout 0 30f
cwtap tap 0 2f
cwpg pg_v 0 2f
cwpgb pgb_v 0 2f
cpg pg 0 10f
cpgv pgv 0 50f

* Tester supply, references and idle code
vtester vddt_s 0 {vdd}
rtester vddt_s vddt 1
ctester vddt 0 100p
vreference vref_s 0 0.4
rreference vref_s vref 10k
ireference 0 iref 1u
rireference iref 0 100meg
cireference iref 0 1p
vcode code_s 0 0
rcode0 code_s code0 1k
rcode1 code_s code1 1k
rcode2 code_s code2 1k
rcode3 code_s code3 1k

* Clamp opened at the series device's gate
* Every loop through the series device passes this wire: the amplifier's output, and the
* coupling capacitor that carries the loop above a few hundred kHz, both sit on its driven side.
xamp vout vref mid gate_amp 0 clamp_amp
vprobe gate_stack gate_amp dc 0 ac 0
iprobe 0 gate_stack dc 0 ac 0
xstack vout gate_stack mid 0 clamp_stack

* Start the operating point near regulation, with power-good high
* The detector's inner nodes are set too, because without them the solver settles at VOUT near
* 1.0 V with 1 uA fed in, which is no operating point of the running macro.
.nodeset v(vout)=1.78 v(mid)=0.9 v(gate_amp)=0.5 v(gate_stack)=0.5 v(pg_v)=1.78 v(pgb_v)=0 v(pg)={vdd} v(pgv)=1.78
+ v(tap)=0.75 v(ibp)=1.39 v(xcomparator.cs)=0.85 v(xcomparator.x)=0.58 v(xcomparator.d1)=0.3 v(xcomparator.out2)=0 v(xguard.rdy)=1.78 v(xguard.rn)=1.78 v(xguard.rdyb)=0
+ v(xguard.sense)=1.78 v(xguard.guard)=0 v(xguard.store)=1.48 v(xguard.follow)=0
.control
set num_threads=1
setplot new
set keep = $curplot
let worst = 1000
let points = 0
foreach current 1u 5u 20u 80u 160u
  alterparam feed=$current
  reset
  echo "clamploop: operating point with $current into VOUT"
  op
  let vout_v = v(vout)
  let series_ua = @m.xstack.xupper.msky130_fd_pr__pfet_01v8[id] * 1e6
  set opplot = $curplot
  if vout_v < 1.5 or vout_v > 2.0
    echo "clamploop: VOUT of $&vout_v V is not a regulating operating point"
    quit 1
  end

  * Refuse an operating point whose stack current is not the feed less the other loads
  let fed_ua = $current * 1e6
  if series_ua > fed_ua or series_ua < 0.9 * fed_ua - 1
    echo "clamploop: the stack carries $&series_ua uA of $&fed_ua uA fed, a false operating point"
    quit 1
  end

  * Inject a voltage, then a current, at the opened wire
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 10 10g
  let driven = v(gate_amp)
  let load = v(gate_stack)
  set voltplot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 10 10g

  * Loop gain from the general feedback theorem
  let tv = -{$voltplot}.driven / {$voltplot}.load
  let ti = i(vprobe) / (1 - i(vprobe))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loop)
  let phase_deg = 180 / pi * cph(loop)
  let low_db = gain_db[0]

  * Find the crossover and its margin; a loop below unity everywhere cannot oscillate
  let crossover_hz = 0
  let margin = 180
  if low_db > 0
    let crossover_hz = -1
    meas ac crossover_hz when gain_db=0 fall=1
    if crossover_hz <= 0
      echo "clamploop: the loop gain never falls through unity with $current"
      quit 1
    end
    let phase_at = -1000
    meas ac phase_at find phase_deg at=$&crossover_hz
    if phase_at < -999
      echo "clamploop: no phase at the crossover with $current"
      quit 1
    end
    let margin = 180 + phase_at
  end

  * Show the lowest phase while the gain is above unity, against a conditional crossing of -180
  let above = gain_db gt 0
  let lowest_phase_deg = vecmin(phase_deg * above + 1000 * (1 - above))
  if low_db <= 0
    let lowest_phase_deg = 0
  end

  * Report this current
  let series_{$current}_ua = {$opplot}.series_ua
  let vout_{$current}_v = {$opplot}.vout_v
  let crossover_{$current}_hz = crossover_hz
  let pm_{$current}_deg = margin
  let lowest_phase_{$current}_deg = lowest_phase_deg
  print series_{$current}_ua vout_{$current}_v crossover_{$current}_hz pm_{$current}_deg lowest_phase_{$current}_deg
  let previous = {$keep}.worst
  let {$keep}.worst = previous + (margin - previous) * (margin lt previous)
  let {$keep}.points = {$keep}.points + 1
end
setplot $keep
if points < 5
  echo "clamploop: not every current was measured"
  quit 1
end
let phase_margin_deg = worst
print phase_margin_deg
.endc
.include cpu_time.inc
.end
