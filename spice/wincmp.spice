* wincmp: clocked window comparator on vctrl
.subckt wincmp vctrl vhi vlo clk hi lo vdd vss

* hi: vctrl above vhi
xpre_hi vctrl vhi hip hin vdd vss wincmp_pre
xlat_hi hip hin clk hiq vdd vss wincmp_latch
cwire_hiq hiq vss 0.5f
xbh1 hiq hix vdd vss wincmp_inv
xbh2 hix hi vdd vss wincmp_inv

* lo: vctrl below vlo
xpre_lo vlo vctrl lop lon vdd vss wincmp_pre
xlat_lo lop lon clk loq vdd vss wincmp_latch
cwire_loq loq vss 0.5f
xbl1 loq lox vdd vss wincmp_inv
xbl2 lox lo vdd vss wincmp_inv

* vctrl runs to both preamps
cwire_vctrl vctrl vss 5f
.ends wincmp

* Preamp, always on. It keeps the latch's kickback off vctrl, which sees only
* the input pair's gates. The cascodes sit at vdd and hold the pair's drains still while the latch
* yanks outp and outn. outp rises when ina rises above inb.
.subckt wincmp_pre ina inb outp outn vdd vss
* 1.5/0.5 pair, long for matching
xm1 xn ina tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm2 xp inb tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm3 outn vdd xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 outp vdd xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail about 20 kohm, 5 to 30 uA over the corners and window levels
xrt tail vss vss sky130_fd_pr__res_high_po_0p35 l=20
* Diode loads hold the outputs one pfet threshold under vdd at any tail current. Resistor loads
* let them rise to vdd when cold, where the latch decided the wrong way.
xm5 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_tail tail vss 1f
cwire_outp outp vss 1f
cwire_outn outn vss 1f
.ends wincmp_pre

* StrongARM latch and hold stage; q is high when inp won at the last rising clk.
* The preamp's diode loads hold inp and inn one pfet V_GS under vdd, so the latch takes them on a pfet
* pair whose sources sit near vdd. An nfet pair barely conducted from those levels when cold at low supply.
.subckt wincmp_latch inp inn clk q vdd vss
xck clk clkb vdd vss wincmp_inv
cwire_clkb clkb vss 0.5f

* tail on while clk is high; the lower input draws more current, so dn rises when inp is above inn
* pfets at twice the nfets' width for their lower mobility, the tail at twice the pair
xm0 tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 sp inp tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 sn inn tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 dp dn sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 dn dp sn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 dp dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 dn dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* discharge while clk is low
xr1 dp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr2 dn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr3 sp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr4 sn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
cwire_dp dp vss 0.5f
cwire_dn dn vss 0.5f

* hold stage behind a pair of inverters, so dp and dn see the same load whatever the held state
* (a set-reset gate straight on dp and dn gave several mV of hysteresis)
xi1 dp dpi vdd vss wincmp_inv
xi2 dn dni vdd vss wincmp_inv
xs1 dni qb q vdd vss wincmp_nand2
xs2 dpi q qb vdd vss wincmp_nand2
cwire_q q vss 0.5f
cwire_qb qb vss 0.5f
.ends wincmp_latch

.subckt wincmp_nand2 a b y vdd vss
xn1 y a s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3
xn2 s1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wincmp_nand2

.subckt wincmp_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends wincmp_inv
