* settled start: the whole circuit released near its settled oscillation, for osc and tune
* The deck sets amp_start (a guess of the peak at w), vctrl_start (a guess), vctrl_offset (added to the
* record's vctrl), tfirst and tsecond (the two runs that find the levels), level_cycles (the whole
* cycles of w1 that a run's levels are taken over) and tlead (how long before a run's end those cycles
* may start), and runs the record itself once this file's control block has reset the circuit to
* start from those levels.

* levels that the .ic lines hold, found by the runs below
.param start=0
.param ic_z1=0 ic_z2=0 ic_wlp1=0 ic_wlp2=0 ic_k={vctrl_start}
.param ic_vref=0 ic_pre=0 ic_vref_i=0 ic_vref_q=0 ic_vref_di=0 ic_vref_dq=0 ic_vref_a=0 rest_vref=0
.csparam amp_start={amp_start}
.csparam vctrl_offset={vctrl_offset}
.csparam tfirst={tfirst}
.csparam tsecond={tsecond}
.csparam tlead={tlead}
.csparam level_cycles={level_cycles}
.csparam rest_vref={rest_vref}
.csparam ic_z1={ic_z1}
.csparam ic_z2={ic_z2}
.csparam ic_wlp1={ic_wlp1}
.csparam ic_wlp2={ic_wlp2}
.csparam ic_k={ic_k}
.csparam ic_vref={ic_vref}
.csparam ic_pre={ic_pre}
.csparam ic_vref_i={ic_vref_i}
.csparam ic_vref_q={ic_vref_q}
.csparam ic_vref_di={ic_vref_di}
.csparam ic_vref_dq={ic_vref_dq}
.csparam ic_vref_a={ic_vref_a}

* z1 at its peak and z2 at its mean; the follower's gain is 0.99, so the amplitude at w is placed on
* z as it is
.if (start >= 1)
.ic v(xh.xdut.z1)={ic_z1} v(xh.xdut.z2)={ic_z2} v(xh.xdut.wlp1)={ic_wlp1} v(xh.xdut.wlp2)={ic_wlp2}
.ic v(xh.xdut.xagc.k)={ic_k} v(xh.xdut.xagc.ka)={ic_k}
.endif
.if (start == 2)
.ic v(xh.xdut.vref)={ic_vref} v(xh.xdut.xbias.pre)={ic_pre}
.ic v(xh.xdut.vref_i)={ic_vref_i} v(xh.xdut.vref_q)={ic_vref_q} v(xh.xdut.vref_a)={ic_vref_a}
.ic v(xh.xdut.vref_di)={ic_vref_di} v(xh.xdut.vref_dq)={ic_vref_dq}
.endif

.control
set num_threads=1
set held = ( z1 z2 wlp1 wlp2 )
set filters = ( vref vref_i vref_q vref_di vref_dq vref_a )

* resonator at rest
op
let level = v(xh.xdut.z1) + amp_start
alterparam ic_z1 = $&level
let level = v(xh.xdut.z2)
alterparam ic_z2 = $&level
let level = v(xh.xdut.w1)
alterparam ic_wlp1 = $&level
let level = v(xh.xdut.w2)
alterparam ic_wlp2 = $&level
let level = v(xh.xdut.vref)
alterparam rest_vref = $&level
alterparam start = 1
reset

* two runs, each starting from the levels that the one before found
* vctrl leaves its guess within about 2 us, while the amplitude, held by the AGC's zero, moves on for
* tens of us. Each run therefore takes vctrl's mean, which is where the loop neither grows nor decays at
* the amplitude of the moment. Both runs start at amp_start, the second from the first one's vctrl, and
* the second settles to the AGC's own amplitude within its length. The record starts from the second
* run's vctrl and amplitude. The
* first run's vctrl is not used for the record, because the neutral vctrl moves with the amplitude (by
* about 0.03 mV a mV at tt, code 115). A record that starts with vctrl on the growing side of neutral
* (a negative vctrl_offset) holds the amplitude above the AGC's own by about as many mV, falling with
* the AGC's zero. Every filter and low-pass copy starts where it stands as z2 crosses its mean upwards,
* with its ripple scaled to the next amplitude.
* Once settled, no mean current flows into vref's capacitors, so vref's mean is the divider's own
* level, that of the resonator at rest. The start of a run kicks it about 1 mV down, and it comes back
* with a time constant of about 4 us, carrying the resonator's levels with it, so the next run's levels
* are moved by vref's distance from its level at rest.
save v(xh.xdut.w1) v(xh.xdut.z1) v(xh.xdut.z2) v(xh.xdut.wlp1) v(xh.xdut.wlp2) v(xh.xdut.vctrl)
save v(xh.xdut.xagc.k) v(xh.xdut.xagc.ka) v(xh.xdut.xbias.pre)
foreach node $filters
  save v(xh.xdut.$node)
end
foreach pass 1 2
  if $pass = 1
    set length = $&tfirst
  else
    set length = $&tsecond
  end
  tran 1n $length 0 2n
  let after = $length - tlead
  let miss = max(abs(v(xh.xdut.xagc.k)[0] - ic_k), abs(v(xh.xdut.xagc.ka)[0] - ic_k))
  foreach node $held
    let miss = max(miss, abs(v(xh.xdut.$node)[0] - ic_$node))
  end
  if miss > 1e-4
    echo "error: a node starts $&miss V from its preset"
    quit 1
  end

  * levels over the last whole cycles of w1, and the state as z2 crosses its mean upwards
  let level = ic_wlp1
  let last = level_cycles + 1
  meas tran level_from when v(xh.xdut.w1)=level rise=1 td=$&after
  meas tran level_to when v(xh.xdut.w1)=level rise=$&last td=$&after
  foreach node z1 z2 vctrl vref
    meas tran mean_$node avg v(xh.xdut.$node) from=$&level_from to=$&level_to
  end
  meas tran level_at when v(xh.xdut.z2)=mean_z2 rise=1 td=$&level_from
  meas tran peak_z1 find v(xh.xdut.z1) at=$&level_at
  let amplitude = peak_z1 - mean_z1
  if amplitude < 0.5 * amp_start or amplitude > 2 * amp_start
    echo "error: z1 stands $&amplitude V from its mean as z2 crosses its own, not at an oscillation's peak"
    quit 1
  end
  if $pass = 1
    let target = amp_start
    let level = mean_vctrl
  else
    let target = amplitude
    let level = mean_vctrl + vctrl_offset
  end
  alterparam ic_k = $&level
  let scale = target / amplitude
  let shift = rest_vref - mean_vref
  let level = mean_z1 + shift + target
  alterparam ic_z1 = $&level
  let level = mean_z2 + shift
  alterparam ic_z2 = $&level
  foreach node wlp1 wlp2 $filters
    meas tran mean_$node avg v(xh.xdut.$node) from=$&level_from to=$&level_to
    meas tran at_$node find v(xh.xdut.$node) at=$&level_at
    let level = mean_$node + shift + scale * (at_$node - mean_$node)
    alterparam ic_$node = $&level
  end
  meas tran mean_pre avg v(xh.xdut.xbias.pre) from=$&level_from to=$&level_to
  meas tran at_pre find v(xh.xdut.xbias.pre) at=$&level_at
  let level = mean_pre + shift + scale * (at_pre - mean_pre)
  alterparam ic_pre = $&level
  alterparam start = 2
  reset
end
.endc
