* charge pump, current steering with a unity-gain dummy driver

.subckt cp up upb dn dnb ipump pump_en vctrl vdd vss

* pfet reference, ipump is its diode
xmp_ref   pref_mid ipump vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=50.32 ps=62.9 $ wide for a low Vdsat at vctrl 1.3 V, L = 1 for matching
xmp_refc  ipump vcasp pref_mid vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=8 ad=13.92 as=17.4 pd=50.32 ps=62.9 $ low-voltage cascode, equal to the up cascode

* up source
xmp_up    up_mid ipump vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=50.32 ps=62.9 $ 1:1 copy of the reference
xmp_upc   up_src vcasp_sw up_mid vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=8 ad=13.92 as=17.4 pd=50.32 ps=62.9 $ 1:1 copy of the reference cascode
xmp_upon  vctrl upb up_src vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ steering pair, small for low charge injection
xmp_upoff dummy up up_src vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ matches the vctrl side

* copy of the up source into the nfet reference
xmp_cp    cp_mid ipump vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=50.32 ps=62.9 $ equal to the up source
xmp_cpc   nref vcasp cp_mid vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=8 ad=13.92 as=17.4 pd=50.32 ps=62.9 $ equal to the up cascode
xmn_refc  nref vcasn nref_mid vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ low-voltage cascode, equal to the down cascode
xmn_ref   nref_mid nref vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ wide for a low Vdsat at vctrl 0.5 V, L = 1 for matching

* down sink
xmn_dn    dn_mid nref vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ 1:1 copy of the nfet reference
xmn_dnc   dn_src vcasn_sw dn_mid vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ 1:1 copy of the nfet reference cascode
xmn_dnon  vctrl dn dn_src vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ steering pair, small for low charge injection
xmn_dnoff dummy dnb dn_src vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ matches the vctrl side

* cascode bias
* The vcasp sink takes its gate from an uncascoded copy, never from nref. With nref the loop
* through the cascodes has a second operating point at zero current.
xmp_sb    nbias ipump vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=12.58 ps=25.16 $ I_cp / 4
xmn_sb    nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ density of the nfet reference
xmn_cbp   vcasp nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ I_cp / 4
xmp_cbp   vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ weak diode, puts the pfet mirrors at about 0.2 V Vds
xmp_cbn   vcasn ipump vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=12.58 ps=25.16 $ I_cp / 4
xmn_cbn   vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.377 as=0.377 pd=1.88 ps=1.88 $ weak diode, puts the nfet mirrors at about 0.2 V Vds

* cascode bias decoupling
* When pump_en rises, the output cascode gates come off the rails and take their charge from vcasp
* and vcasn, which the weak diodes restore only over about 20 ns. Without these capacitors the first
* pumped cycle after a release carried 1.7 to 2.9 times its charge.
xmp_decp  vdd vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=5 mult=5 $ MOS capacitor, 10 times the up cascode's gate area
xmn_decn  vss vcasn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ MOS capacitor, 10 times the down cascode's gate area

* pump_en low cuts both output cascodes
* vcasn sits near 0.93 V at ss, -40 C and 1.71 V, which leaves an nfet alone little gate drive, so
* each cascode gate is passed by a transmission gate.
xmp_eninv en_b pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ drives three small static gates
xmn_eninv en_b pump_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08 $ drives three small static gates
xmn_passp vcasp_sw pump_en vcasp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ static node, minimum size
xmp_passp vcasp_sw en_b vcasp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ static node, minimum size
xmp_offp  vcasp_sw pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ static node, minimum size
xmn_passn vcasn_sw pump_en vcasn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ static node, minimum size
xmp_passn vcasn_sw en_b vcasn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ static node, minimum size
xmn_offn  vcasn_sw en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ static node, minimum size

* dummy driver, nfet and pfet 5T OTAs in parallel for a 0.5 to 1.3 V input range
* Each tail is 1.25 I_cp because the dummy must take the whole pump current while one
* side is steered to vctrl, and near the range ends only one of the two pairs conducts.
xmn_tail  ntail nref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=21.16 ps=31.74 $ 1.25 I_cp
xmn_ina   ota_na vctrl ntail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ near weak inversion for gm at low headroom
xmn_inb   dummy dummy ntail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ equal to the vctrl side
xmp_lda   ota_na ota_na vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=12.58 ps=25.16 $ stays saturated with dummy at 1.3 V and 1.25 I_cp
xmp_ldb   dummy ota_na vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=12.58 ps=25.16 $ equal to the diode
xmp_tail  ptail ipump vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=10 ad=17.4 as=20.88 pd=62.9 ps=75.48 $ 1.25 I_cp
xmp_ina   ota_pa vctrl ptail vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=12.58 ps=25.16 $ near weak inversion for gm at low headroom
xmp_inb   dummy dummy ptail vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=12.58 ps=25.16 $ equal to the vctrl side
xmn_lda   ota_pa ota_pa vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ stays saturated with dummy at 0.5 V and 1.25 I_cp
xmn_ldb   dummy ota_pa vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ equal to the diode
xc_dummy  dummy vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds dummy through a pump pulse while the OTA catches up

* wire loads
cwire_up_src up_src vss 2f
cwire_dn_src dn_src vss 2f
cwire_dummy dummy vss 5f
cwire_ipump ipump vss 5f

.ends cp
