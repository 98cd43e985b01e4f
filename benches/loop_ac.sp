* loop_ac: the resonator's loop at held vctrl levels, broken at the in-phase integrator's n input
.param code=115
.param vc=1.2
.param fstart=1.6meg
.param fstop=2.4meg
.csparam fstart={fstart}
.csparam fstop={fstop}
.param probe=0
.csparam probe={probe}
.param points=41
.csparam points={points}

vavdd avdd 0 {vdd}
vpd pd 0 0

* chip bias sinks
iref_a 0 nref_a 10u
xmref_a nref_a nref_a 0 0 sg13_hv_nmos w=4u l=4u
xmout_a ia nref_a 0 0 sg13_hv_nmos w=4u l=4u
iref_r 0 nref_r 5u
xmref_r nref_r nref_r 0 0 sg13_hv_nmos w=4u l=4u
xmout_r iref nref_r 0 0 sg13_hv_nmos w=4u l=4u

* trim code at avdd level
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vb6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vb7 b7 0 {vdd*(floor(code/128)-2*floor(code/256))}

* bias chain
xdac iref b0 b1 b2 b3 b4 b5 b6 b7 ib iref_r pd avdd 0 dac
xsq ib ia itail_i itail_q ibf_i ibf_q idamp_i idamp_q iref_rep ia_gate pd avdd 0 squarer
xbias ia_gate iref_rep vref ibc_i ibc_q ibagc pd avdd 0 bias

* resonator, broken between w2 and the n input of the in-phase integrator
xrvi vref vref_i 0 rhigh w=0.5u l=40u b=0
xcvi vref_i 0 cap_cmim w=28u l=28u
xrvq vref vref_q 0 rhigh w=0.5u l=40u b=0
xcvq vref_q 0 cap_cmim w=28u l=28u
vinj n_i w2 dc 0 ac 1
xvi vref_i n_i z1 w1 itail_i ibf_i pd avdd 0 vdba
xvq w1 vref_q z2 w2 itail_q ibf_q pd avdd 0 vdba

* amplitude loop, vctrl held
xrvdi vref vref_di 0 rhigh w=0.5u l=40u b=0
xcvdi vref_di 0 cap_cmim w=28u l=28u
xrvdq vref vref_dq 0 rhigh w=0.5u l=40u b=0
xcvdq vref_dq 0 cap_cmim w=28u l=28u
xrva vref vref_a 0 rhigh w=0.5u l=40u b=0
xcva vref_a 0 cap_cmim w=28u l=28u
xdi w1 vref_di vctrl z1 idamp_i pd avdd 0 damp
xdq w2 vref_dq vctrl z2 idamp_q pd avdd 0 damp
xagc w1 w2 vref_a ibagc iref_r vctrl pd avdd 0 agc
vvc vctrl 0 {vc}
iinj 0 z1 dc 0 ac 0

* comparators on w with their low-pass copies
xrlp1 w1 wlp1 0 rhigh w=0.5u l=100u b=0
xclp1 wlp1 0 cap_cmim w=40u l=40u
xrlp2 w2 wlp2 0 rhigh w=0.5u l=100u b=0
xclp2 wlp2 0 cap_cmim w=40u l=40u
xci w1 wlp1 c0 c0b ibc_i pd avdd 0 comparator
xcq w2 wlp2 c1 c1b ibc_q pd avdd 0 comparator
cc0 c0 0 10f
cc0b c0b 0 10f
cc1 c1 0 10f
cc1b c1b 0 10f

* wire estimates of the top level
cw_w1 w1 0 0.3p
cw_w2 w2 0 0.3p
cw_vref vref 0 0.2p
cw_vctrl vctrl 0 0.1p

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set vcs = ( 1.2 )
set record = loop_ac
setplot new
set store = $curplot

* 1 / v(n_i) is zero at the closed loop's natural frequency, whatever the load on the break
let run = 0
foreach vc $vcs
  set index = "$&run"
  alter vvc dc = $vc
  ac lin $&points $&fstart $&fstop
  let inverse = 1 / v(n_i)
  let kick_i = v(vref_i) / v(n_i)
  let kick_q = v(vref_q) / v(w1)
  wrdata {$record}_{$index}.txt inverse kick_i kick_q v(z1) v(n_i) v(w1)
  destroy $curplot
  setplot $store
  let run = run + 1
end

* z's admittance at the last vctrl: a current into z1 with the break's source at zero
if probe > 0
  alter vinj ac = 0
  alter iinj ac = 1
  ac lin $&points $&fstart $&fstop
  wrdata {$record}_probe.txt v(z1) v(n_i)
end
.endc
.end
