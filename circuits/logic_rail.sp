* logic_rail: switched dvdd rail for the sequencer and the down-shifters, reset hold, output pull-downs
.subckt logic_rail pd pd_a ph0 ph1 ph2 ph3 clk_good pd_seq dvdd dvdd_sw vss

* header
* A thick-oxide PMOS with its gate on the avdd-level pd_a. In power-down it sees 2 V of reverse gate
* drive, so the standard cells behind it leak only its off current. On, it has about 1.1 V of gate drive,
* and W/L = 200 keeps the rail's drop to a few mV at the cells' 2 MHz current.
xhdr dvdd_sw pd_a dvdd dvdd sg13_hv_pmos w=100u l=0.5u ng=10
xcrail dvdd_sw vss cap_cmim w=26u l=26u                 ; 1 pF takes the cells' switching charge

* reset hold
* The sequencer's reset is pd OR a copy of pd delayed by about 200 ns, so that it asserts at once and is
* released only after the rail has risen. No flip-flop then starts from the state that the rail's rise
* leaves, and the down-shifters' latches, which come up at random, are gated off meanwhile.
xrhold pd hold vss rhigh w=0.5u l=60u b=0               ; about 190 kohm
xchold hold vss cap_cmim w=26u l=26u

* OR of pd and the delayed copy, on the switched rail
xmnp1 mid pd dvdd_sw dvdd_sw sg13_lv_pmos w=1u l=0.13u
xmnp2 norout hold mid dvdd_sw sg13_lv_pmos w=1u l=0.13u
xmnn1 norout pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnn2 norout hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xmip pd_seq norout dvdd_sw dvdd_sw sg13_lv_pmos w=1u l=0.13u
xmin pd_seq norout vss vss sg13_lv_nmos w=0.5u l=0.13u

* output pull-downs
* Thick-oxide, gated by pd_a, so that ph[3:0] and clk_good stay low while the rail is off.
xpd0 ph0 pd_a vss vss sg13_hv_nmos w=0.5u l=0.5u
xpd1 ph1 pd_a vss vss sg13_hv_nmos w=0.5u l=0.5u
xpd2 ph2 pd_a vss vss sg13_hv_nmos w=0.5u l=0.5u
xpd3 ph3 pd_a vss vss sg13_hv_nmos w=0.5u l=0.5u
xpdg clk_good pd_a vss vss sg13_hv_nmos w=0.5u l=0.5u

* wire estimates
cw_rail dvdd_sw vss 20f
cw_hold hold vss 5f
.ends logic_rail
