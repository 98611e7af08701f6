* leading-edge discriminator
.subckt discriminator VDDA VDDD VSS INP INN OUT HYS1 HYS0 VBD

* stage 1 tail
XMt1 t1 VBD VDDA VDDA sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 12 VBD units, 120 uA at tt

* stage 1 pair, n-well tied to the tail
XM1p o1n INP t1 t1 sky130_fd_pr__pfet_01v8 w=60 l=0.3 nf=4 ad=8.7 as=13.05 pd=62.32 ps=93.48 $ W/L of 200 keeps VSG small for the input range, 18 um2 for the offset
XM1n o1p INN t1 t1 sky130_fd_pr__pfet_01v8 w=60 l=0.3 nf=4 ad=8.7 as=13.05 pd=62.32 ps=93.48 $ W/L of 200 keeps VSG small for the input range, 18 um2 for the offset

* stage 1 loads
XR1p o1p VSS VSS sky130_fd_pr__res_high_po w=0.69 l=13 $ 60 uA puts the output near 0.4 V for stage 2
XR1n o1n VSS VSS sky130_fd_pr__res_high_po w=0.69 l=13

* stage 2
XMt2 t2 VBD VDDA VDDA sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 12 VBD units
XM2p o2n o1p t2 t2 sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ L 0.18 has 2.5 times the output resistance of L 0.15
XM2n o2p o1n t2 t2 sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XR2p o2p VSS VSS sky130_fd_pr__res_high_po w=0.69 l=13
XR2n o2n VSS VSS sky130_fd_pr__res_high_po w=0.69 l=13

* stage 3
XMt3 t3 VBD VDDA VDDA sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 12 VBD units
XM3p o3n o2p t3 t3 sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM3n o3p o2n t3 t3 sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XR3p o3p VSS VSS sky130_fd_pr__res_high_po w=0.69 l=13
XR3n o3n VSS VSS sky130_fd_pr__res_high_po w=0.69 l=13

* hysteresis current, switched shares of a VBD unit
XMh0 h0 VBD hs0 VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=1.4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 1 uA, sized for code 3 at the corners and crossings
XMs0 hs0 hys0b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh1 h0 VBD hs1 VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=1.4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two shares as separate devices, because a wider one falls in a model bin that fails
XMh2 h0 VBD hs1 VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=1.4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMs1 hs1 hys1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* standing share, so code 0 keeps enough hysteresis to ride out its own switching kick
XMha h0 VBD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 0.07 mV

* bit complements
XMi0n hys0b HYS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi0p hys0b HYS0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi1n hys1b HYS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi1p hys1b HYS1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* steering pair into the stage 3 loads
XMhp o3p xe h0 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhn o3n xd h0 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate-coupling neutralization: each stage 3 output also sees the opposite edge
XMkp o3p xd o3p VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkn o3n xe o3n VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator pair
* Six units, not the twelve of the gain stages: the pair only steers its mirrors, and twelve put the
* loop bench's supply current over 1.5 mA at ff, 1.62 V, 60 C.
XMtc tc VBD VDDA VDDA sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 6 VBD units, 60 uA at tt
XMcp na o3p tc tc sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMcn nb o3n tc tc sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* comparator mirrors, rail-to-rail output at x
XMna na na VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short devices keep the mirror fast
XMnx x na VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMnp pd nb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpd pd pd VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMpx x pd VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* keep-alive currents, so neither mirror cuts off while the pair is switched
XMka na VBD VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one VBD unit
XMkb nb VBD VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one VBD unit

* decision inverters on VDDA
XMxbn xb x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxbp xb x VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMxdn xd xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxdp xd xb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMxen xe xd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxep xe xd VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output buffer on VDDD
XMbn OUT xb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp OUT xb VDDD VDDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 20 fF TDC input in about 50 ps

* estimated wire loads, removed once the block is drawn
Cw_o1p o1p VSS 3f
Cw_o1n o1n VSS 3f
Cw_o2p o2p VSS 3f
Cw_o2n o2n VSS 3f
Cw_o3p o3p VSS 3f
Cw_o3n o3n VSS 3f
Cw_x x VSS 2f
Cw_xb xb VSS 2f
Cw_out OUT VSS 3f
.ends discriminator
