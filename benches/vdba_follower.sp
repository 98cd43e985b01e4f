* VDBA alone at the 2 MHz code's currents: follower phase, transconductance and capacitance at z
vavdd avdd 0 {vdd}
vpd pd 0 0

* tail and follower bias, sunk as the squarer's copies do at the 2 MHz code
* The VDBA's mirrors make 22 uA of tail and 25 uA of follower current from 6.25 uA.
itsrc avdd nt 6.25u
xnt nt nt 0 0 sg13_hv_nmos w=8u l=8u ng=4
xnto itail nt 0 0 sg13_hv_nmos w=8u l=8u ng=4
xnfo ibf nt 0 0 sg13_hv_nmos w=8u l=8u ng=4
xnlt itail_load nt 0 0 sg13_hv_nmos w=8u l=8u ng=4
xnlf ibf_load nt 0 0 sg13_hv_nmos w=8u l=8u ng=4

* reference a little above half of avdd, as the bias block's window puts it
xru avdd vr 0 rhigh w=0.5u l=160u b=0
xrd vr 0 0 rhigh w=0.5u l=176u b=0
xcr vr 0 cap_cmim w=18u l=18u

* each input on its own filtered copy of the reference, n with a source for the drive
xrp vr p 0 rhigh w=0.5u l=40u b=0
xcp p 0 cap_cmim w=28u l=28u
vn vr nsrc dc 0 ac 0
xrn nsrc n 0 rhigh w=0.5u l=40u b=0

* device under test, z held by a source that is moved until w sits at the reference
xdut p n z w itail ibf pd avdd 0 vdba
vz z 0 dc 1.0 ac 0

* w load: the other VDBA's pair, and the damping, AGC and comparator inputs as in vdba_gm
xload w vr zl wl itail_load ibf_load pd avdd 0 vdba
vzl zl 0 dc 1.0
cww w 0 0.3p
cwg w 0 0.3p

.control
set num_threads=1
setplot new
set store = $curplot
let zdc = 1.0
let iter = 0
while iter < 8
  alter vz dc = $&zdc
  alter vzl dc = $&zdc
  op
  let cur = v(vr) - v(w)
  set dv = "$&cur"
  destroy $curplot
  setplot $store
  let zdc = zdc + $dv
  let iter = iter + 1
end
if abs($dv) > 1e-3
  echo "w stayed $dv V from the reference"
  quit 1
end

* follower, z driven
alter vz ac = 1
ac lin 1 2meg 2meg
let lag = -180 / pi * cph(v(w))
let gain = mag(v(w))
let cz = 1e12 * imag(-i(vz)) / (2 * pi * 2e6)
echo "fol_lag_deg = $&lag"
echo "fol_gain = $&gain"
echo "cz_pf = $&cz"

* pair, n driven with z held
alter vz ac = 0
alter vn ac = 1
ac lin 1 2meg 2meg
let gm = 1e6 * mag(i(vz)) / mag(v(n))
echo "gm_us = $&gm"
.endc
.end
