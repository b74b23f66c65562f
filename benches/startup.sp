* qm_bias start-up from a zero state
vcc vcc 0 pwl(0 0 50n {vdd})
vss vss 0 0
vpd pd_source 0 pwl(0 0 400n 0 400.1n {vdd})
xrpd pd_source pd_hv vss rppd w=0.5u l=19.2u m=1 b=0
vpd_b pd_b_source 0 pwl(0 0 50n {vdd} 400n {vdd} 400.1n 0)
xrpd_b pd_b_source pd_hv_b vss rppd w=0.5u l=19.2u m=1 b=0
xbias vcc vss vcc_sw pd_hv pd_hv_b nbias pbias vrf vlo vlo2 vqb qm_bias

* MACRO LOAD ON VCC_SW
* The resistor carries what the users below do not, about 10.5 mA in all at typical.
xrload vcc_sw vss vss rppd w=10u l=30u m=1 b=0
xcload vcc_sw vss cap_cmim w=115u l=115u m=1

* RF INPUT
* The RF pins sit at 0 V through the 50 ohm source, so every wake-up charges the two 3 pF
* coupling caps through the 2 kohm vrf feeds.
rsource_p rf_p vss 50
rsource_n rf_n vss 50
xcrf_p rf_p base_p cap_cmim w=44.7u l=44.7u m=1
xcrf_n rf_n base_n cap_cmim w=44.7u l=44.7u m=1
xrterm base_p base_n vss rppd w=4u l=1.28u m=1 b=0
xrfeed_p vrf base_p vss rppd w=1u l=7.47u m=1 b=0
xrfeed_n vrf base_n vss rppd w=1u l=7.47u m=1 b=0
xcwire_p base_p vss cparasitic C=8f
xcwire_n base_n vss cparasitic C=8f

* RF PAIR AND TAIL
xqrf1 quad_emitter1 base_p degen1 vss npn13G2 Nx=2
xqrf2 quad_emitter2 base_n degen2 vss npn13G2 Nx=2
xqrf3 quad_emitter3 base_p degen3 vss npn13G2 Nx=2
xqrf4 quad_emitter4 base_n degen4 vss npn13G2 Nx=2
xrdegen1 degen1 tail vss rppd w=4u l=1.58u m=1 b=0
xrdegen2 degen2 tail vss rppd w=4u l=1.58u m=1 b=0
xrdegen3 degen3 tail vss rppd w=4u l=1.58u m=1 b=0
xrdegen4 degen4 tail vss rppd w=4u l=1.58u m=1 b=0
xmtail tail tail_gate vss vss sg13_lv_nmos w=300u l=0.5u ng=60 as=56p ad=51p ps=650u pd=620u
xmtail_diode tail_gate tail_gate vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmtail_feed tail_gate pbias vcc_sw vcc_sw sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* BLEED
xmbleed1 bleed1 pbias vcc_sw vcc_sw sg13_hv_pmos w=48u l=1u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u
xmbleed2 bleed2 pbias vcc_sw vcc_sw sg13_hv_pmos w=48u l=1u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u
xmbleed3 bleed3 pbias vcc_sw vcc_sw sg13_hv_pmos w=48u l=1u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u
xmbleed4 bleed4 pbias vcc_sw vcc_sw sg13_hv_pmos w=48u l=1u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u
xrbleed1 bleed1 quad_emitter1 vss rppd w=1u l=3.6u m=1 b=0
xrbleed2 bleed2 quad_emitter2 vss rppd w=1u l=3.6u m=1 b=0
xrbleed3 bleed3 quad_emitter3 vss rppd w=1u l=3.6u m=1 b=0
xrbleed4 bleed4 quad_emitter4 vss rppd w=1u l=3.6u m=1 b=0

* QUADS AND LOADS
xrqb1 vqb quad_base1 vss rppd w=0.5u l=9.5u m=1 b=0
xrqb2 vqb quad_base2 vss rppd w=0.5u l=9.5u m=1 b=0
xrqb3 vqb quad_base3 vss rppd w=0.5u l=9.5u m=1 b=0
xrqb4 vqb quad_base4 vss rppd w=0.5u l=9.5u m=1 b=0
xrqb5 vqb quad_base5 vss rppd w=0.5u l=9.5u m=1 b=0
xrqb6 vqb quad_base6 vss rppd w=0.5u l=9.5u m=1 b=0
xrqb7 vqb quad_base7 vss rppd w=0.5u l=9.5u m=1 b=0
xrqb8 vqb quad_base8 vss rppd w=0.5u l=9.5u m=1 b=0
xqq1 i_p quad_base1 quad_emitter1 vss npn13G2 Nx=1
xqq2 i_n quad_base2 quad_emitter1 vss npn13G2 Nx=1
xqq3 i_n quad_base3 quad_emitter2 vss npn13G2 Nx=1
xqq4 i_p quad_base4 quad_emitter2 vss npn13G2 Nx=1
xqq5 q_p quad_base5 quad_emitter3 vss npn13G2 Nx=1
xqq6 q_n quad_base6 quad_emitter3 vss npn13G2 Nx=1
xqq7 q_n quad_base7 quad_emitter4 vss npn13G2 Nx=1
xqq8 q_p quad_base8 quad_emitter4 vss npn13G2 Nx=1
xrload_ip vcc_sw i_p vss rppd w=2u l=5.5u m=1 b=0
xrload_in vcc_sw i_n vss rppd w=2u l=5.5u m=1 b=0
xrload_qp vcc_sw q_p vss rppd w=2u l=5.5u m=1 b=0
xrload_qn vcc_sw q_n vss rppd w=2u l=5.5u m=1 b=0

* LO INPUT FOLLOWERS
xrterm_p vlo lo_p vss rppd w=2u l=0.5u m=1 b=0
xrterm_n vlo lo_n vss rppd w=2u l=0.5u m=1 b=0
xqlo_p vcc_sw lo_p lo_emitter_p vss npn13G2 Nx=2
xqlo_n vcc_sw lo_n lo_emitter_n vss npn13G2 Nx=2
xmlo_p lo_emitter_p nbias vss vss sg13_hv_nmos w=120u l=1u ng=30 as=21.76p ad=20.4p ps=138.88u pd=130.2u
xmlo_n lo_emitter_n nbias vss vss sg13_hv_nmos w=120u l=1u ng=30 as=21.76p ad=20.4p ps=138.88u pd=130.2u

* LO OUTPUT FOLLOWERS
xrfol1 vlo2 follower_base1 vss rppd w=0.5u l=9.5u m=1 b=0
xrfol2 vlo2 follower_base2 vss rppd w=0.5u l=9.5u m=1 b=0
xrfol3 vlo2 follower_base3 vss rppd w=0.5u l=9.5u m=1 b=0
xrfol4 vlo2 follower_base4 vss rppd w=0.5u l=9.5u m=1 b=0
xqfol1 vcc_sw follower_base1 follower_emitter1 vss npn13G2 Nx=1
xqfol2 vcc_sw follower_base2 follower_emitter2 vss npn13G2 Nx=1
xqfol3 vcc_sw follower_base3 follower_emitter3 vss npn13G2 Nx=1
xqfol4 vcc_sw follower_base4 follower_emitter4 vss npn13G2 Nx=1
xmfol1 follower_emitter1 nbias vss vss sg13_hv_nmos w=20u l=1u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xmfol2 follower_emitter2 nbias vss vss sg13_hv_nmos w=20u l=1u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xmfol3 follower_emitter3 nbias vss vss sg13_hv_nmos w=20u l=1u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xmfol4 follower_emitter4 nbias vss vss sg13_hv_nmos w=20u l=1u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u

* UNIT CURRENT PROBE
xmunit unit nbias vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vunit vcc_sw unit 0

.option method=gear reltol=1e-4
.tran 0.2n 600n uic
.save i(vunit) v(quad_emitter1) v(quad_emitter2) v(quad_emitter3) v(quad_emitter4)
+ v(degen1) v(degen2) v(degen3) v(degen4)

* SETTLING OF THE UNIT CURRENT
* Time counts from the end of the supply ramp at 50 ns, and the window closes just before pd is
* asserted at 400 ns. A final current under 1 uA means the core never started, and no figure
* is printed then.
.control
run
let unit = i(vunit)
let points = length(unit)
let last_on = vecmax(vector(points)*(time lt 399n))
let final = unit[last_on]
if abs(final) < 1u
  echo "unit current under 1 uA before pd is asserted: the core did not start"
else
  let outside = (abs(unit - final) gt 0.05*abs(final)) * (time lt 399n)
  let last = vecmax(vector(points)*outside)
  let settle_ns = (time[last] - 50n)*1e9
  if settle_ns < 0
    let settle_ns = 0
  end
  print settle_ns
end

* LARGEST RF PAIR VCE
* Taken over the whole run, supply ramp and pd assertion included. The bleed sources pull the RF
* collectors towards vcc_sw whenever the pair carries less current than they do.
let vce1 = v(quad_emitter1) - v(degen1)
let vce2 = v(quad_emitter2) - v(degen2)
let vce3 = v(quad_emitter3) - v(degen3)
let vce4 = v(quad_emitter4) - v(degen4)
let vce_rf_max_v = max(max(vecmax(vce1), vecmax(vce2)), max(vecmax(vce3), vecmax(vce4)))
print vce_rf_max_v
.endc
.end
