* tests/cases: the ring's subcircuit as of the local-domain DAC (analog/ring.sp, comments left out), a known text for
* the dacmm bench's DAC deck builder (benches/dacmm.py dac_subckt)
.subckt ring vddh vss ib c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on
.param wu=4u lu=1u wd=3.4u ld=4u ws=0.3u ls=0.45u
.param cb0=4.15u cb1=3.87u cb2=3.68u cb3=3.26u cb4=3.04u cb5=2.88u cb6=2.47u
.param wb0=3.9u wb1=3.4u wb2=3.1u wb3=2.4u wb4=2.1u wb5=1.9u wb6=1.4u
xmref ib ib vss vss sg13_hv_nmos w={wu} l={lu} m=10
xmcp pd ib vss vss sg13_hv_nmos w={wu} l={lu} m=3
xpd pd pd vddh vddh sg13_hv_pmos w=16u l=2u
xpo1 gd pd vddh vddh sg13_hv_pmos w=16u l=2u
xmdr gd gd vss vss sg13_hv_nmos w={wd} l={ld} m=10
xcgd gd vss cap_cmim w=10u l=10u
xpo2 vgr pd vddh vddh sg13_hv_pmos w=16u l=2u
xmrp vgr vgr nr vss sg13_hv_nmos w=10u l=0.45u m=6
xrpr nr vss vss rppd w=0.5u l=146u b=0
xcgr vgr vss cap_cmim w=25u l=25u
xmfl vddh vgr vdl vss sg13_hv_nmos w=10u l=0.45u m=12
xmbl vdl ib vss vss sg13_hv_nmos w={wu} l={lu} m=6
xcdl vss vdl vss vss sg13_lv_nmos w=10u l=2u m=150
xi1n0 a0 f0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p0 a0 f0 vdl vdl sg13_lv_pmos w=0.6u l=0.13u
xi2n0 b0 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2p0 b0 a0 vdl vdl sg13_lv_pmos w=0.6u l=0.13u
xdpn0 f0p a0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpp0 f0p a0 vdl vdl sg13_lv_pmos w=1u l=0.13u
xdnn0 f0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdnp0 f0n b0 vdl vdl sg13_lv_pmos w=1u l=0.13u
xcl0p f0p vss cap_cmim w=2.85u l=2.85u
xcl0n f0n vss cap_cmim w=2.85u l=2.85u
xci0 f0 vss cap_cmim w=2.46u l=2.46u
xi1n1 a1 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p1 a1 f1 vdl vdl sg13_lv_pmos w=0.6u l=0.13u
xi2n1 b1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2p1 b1 a1 vdl vdl sg13_lv_pmos w=0.6u l=0.13u
xdpn1 f1p a1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpp1 f1p a1 vdl vdl sg13_lv_pmos w=1u l=0.13u
xdnn1 f1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdnp1 f1n b1 vdl vdl sg13_lv_pmos w=1u l=0.13u
xcl1p f1p vss cap_cmim w=2.63u l=2.63u
xcl1n f1n vss cap_cmim w=2.63u l=2.63u
xci1 f1 vss cap_cmim w=2.46u l=2.46u
xi1n2 a2 f2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p2 a2 f2 vdl vdl sg13_lv_pmos w=0.6u l=0.13u
xi2n2 b2 a2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2p2 b2 a2 vdl vdl sg13_lv_pmos w=0.6u l=0.13u
xdpn2 f2p a2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpp2 f2p a2 vdl vdl sg13_lv_pmos w=1u l=0.13u
xdnn2 f2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdnp2 f2n b2 vdl vdl sg13_lv_pmos w=1u l=0.13u
xcl2p f2p vss cap_cmim w=2.14u l=2.14u
xcl2n f2n vss cap_cmim w=2.14u l=2.14u
xci2 f2 vss cap_cmim w=2.46u l=2.46u
xi1n3 a3 f3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p3 a3 f3 vdl vdl sg13_lv_pmos w=0.6u l=0.13u
xi2n3 b3 a3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2p3 b3 a3 vdl vdl sg13_lv_pmos w=0.6u l=0.13u
xdpn3 f3p a3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpp3 f3p a3 vdl vdl sg13_lv_pmos w=1u l=0.13u
xdnn3 f3n b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdnp3 f3n b3 vdl vdl sg13_lv_pmos w=1u l=0.13u
xci3 f3 vss cap_cmim w=2.46u l=2.46u
xi1n4 a4 f4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xi1p4 a4 f4 vdl vdl sg13_lv_pmos w=1.2u l=0.13u
xi2n4 b4 a4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xi2p4 b4 a4 vdl vdl sg13_lv_pmos w=1.2u l=0.13u
xdpn4 f4p a4 vss vss sg13_lv_nmos w=1u l=0.13u
xdpp4 f4p a4 vdl vdl sg13_lv_pmos w=2u l=0.13u
xdnn4 f4n b4 vss vss sg13_lv_nmos w=1u l=0.13u
xdnp4 f4n b4 vdl vdl sg13_lv_pmos w=2u l=0.13u
xci4 f4 vss cap_cmim w=2.28u l=2.28u
xi1n5 a5 f5 vss vss sg13_lv_nmos w=1.2u l=0.13u
xi1p5 a5 f5 vdl vdl sg13_lv_pmos w=2.4u l=0.13u
xi2n5 b5 a5 vss vss sg13_lv_nmos w=1.2u l=0.13u
xi2p5 b5 a5 vdl vdl sg13_lv_pmos w=2.4u l=0.13u
xdpn5 f5p a5 vss vss sg13_lv_nmos w=2u l=0.13u
xdpp5 f5p a5 vdl vdl sg13_lv_pmos w=4u l=0.13u
xdnn5 f5n b5 vss vss sg13_lv_nmos w=2u l=0.13u
xdnp5 f5n b5 vdl vdl sg13_lv_pmos w=4u l=0.13u
xci5 f5 vss cap_cmim w=1.86u l=1.86u
xi1n6 a6 f6 vss vss sg13_lv_nmos w=2.4u l=0.13u
xi1p6 a6 f6 vdl vdl sg13_lv_pmos w=4.8u l=0.13u
xi2n6 b6 a6 vss vss sg13_lv_nmos w=2.4u l=0.13u
xi2p6 b6 a6 vdl vdl sg13_lv_pmos w=4.8u l=0.13u
xdpn6 f6p a6 vss vss sg13_lv_nmos w=4u l=0.13u
xdpp6 f6p a6 vdl vdl sg13_lv_pmos w=8u l=0.13u
xdnn6 f6n b6 vss vss sg13_lv_nmos w=4u l=0.13u
xdnp6 f6n b6 vdl vdl sg13_lv_pmos w=8u l=0.13u
xrt0 vddh bt0 vss rppd w=0.5u l=380u b=0
xmt0a0 bt0 c0 vss vss sg13_hv_nmos w=1u l=0.45u
xmt0b0 bt0 c1 vss vss sg13_hv_nmos w=1u l=0.45u
xmt0c0 bt0 c2 vss vss sg13_hv_nmos w=1u l=0.45u
xrt1 vddh bt1 vss rppd w=0.5u l=380u b=0
xmt1a0 bt1 c1 vss vss sg13_hv_nmos w=1u l=0.45u
xmt1b0 bt1 c2 vss vss sg13_hv_nmos w=1u l=0.45u
xrt2 vddh bt2 vss rppd w=0.5u l=380u b=0
xmt2a0 bt2 c2 vss vss sg13_hv_nmos w=1u l=0.45u
xmt2b0 bt2 c1 bt2b0 vss sg13_hv_nmos w=1u l=0.45u
xmt2b1 bt2b0 c0 vss vss sg13_hv_nmos w=1u l=0.45u
xrt3 vddh bt3 vss rppd w=0.5u l=380u b=0
xmt3a0 bt3 c2 vss vss sg13_hv_nmos w=1u l=0.45u
xrt4 vddh bt4 vss rppd w=0.5u l=380u b=0
xmt4a0 bt4 c2 bt4a0 vss sg13_hv_nmos w=1u l=0.45u
xmt4a1 bt4a0 c1 vss vss sg13_hv_nmos w=1u l=0.45u
xmt4b0 bt4 c2 bt4b0 vss sg13_hv_nmos w=1u l=0.45u
xmt4b1 bt4b0 c0 vss vss sg13_hv_nmos w=1u l=0.45u
xrt5 vddh bt5 vss rppd w=0.5u l=380u b=0
xmt5a0 bt5 c2 bt5a0 vss sg13_hv_nmos w=1u l=0.45u
xmt5a1 bt5a0 c1 vss vss sg13_hv_nmos w=1u l=0.45u
xrt6 vddh bt6 vss rppd w=0.5u l=380u b=0
xmt6a0 bt6 c2 bt6a0 vss sg13_hv_nmos w=1u l=0.45u
xmt6a1 bt6a0 c1 bt6a1 vss sg13_hv_nmos w=1u l=0.45u
xmt6a2 bt6a1 c0 vss vss sg13_hv_nmos w=1u l=0.45u
xr1p vddh xp vss rppd w=2u l=3.7u b=0
xr1n vddh xn vss rppd w=2u l=3.7u b=0
xq1m1 xn on tm1 vss npn13G2 Nx=1
xq1m2 xp op tm1 vss npn13G2 Nx=1
xq1l1 xn xp tl1 vss npn13G2 Nx=1
xq1l2 xp xn tl1 vss npn13G2 Nx=1
xm1t tm1 ib vss vss sg13_hv_nmos w={wu} l={lu} m=112
xm1l tl1 ib vss vss sg13_hv_nmos w={wu} l={lu} m=7
xm1a0 tm1 f0p u10 vss sg13_hv_nmos w={ws} l={ls} m=1
xm1b0 tl1 f0n u10 vss sg13_hv_nmos w={ws} l={ls} m=1
xm1u0 u10 gd vss vss sg13_hv_nmos w={wd} l={ld} m=1
xm1a1 tm1 f1p u11 vss sg13_hv_nmos w={ws} l={ls} m=2
xm1b1 tl1 f1n u11 vss sg13_hv_nmos w={ws} l={ls} m=2
xm1u1 u11 gd vss vss sg13_hv_nmos w={wd} l={ld} m=2
xm1a2 tm1 f2p u12 vss sg13_hv_nmos w={ws} l={ls} m=4
xm1b2 tl1 f2n u12 vss sg13_hv_nmos w={ws} l={ls} m=4
xm1u2 u12 gd vss vss sg13_hv_nmos w={wd} l={ld} m=4
xm1a3 tm1 f3p u13 vss sg13_hv_nmos w={ws} l={ls} m=8
xm1b3 tl1 f3n u13 vss sg13_hv_nmos w={ws} l={ls} m=8
xm1u3 u13 gd vss vss sg13_hv_nmos w={wd} l={ld} m=8
xm1a4 tm1 f4p u14 vss sg13_hv_nmos w={ws} l={ls} m=16
xm1b4 tl1 f4n u14 vss sg13_hv_nmos w={ws} l={ls} m=16
xm1u4 u14 gd vss vss sg13_hv_nmos w={wd} l={ld} m=16
xm1a5 tm1 f5p u15 vss sg13_hv_nmos w={ws} l={ls} m=32
xm1b5 tl1 f5n u15 vss sg13_hv_nmos w={ws} l={ls} m=32
xm1u5 u15 gd vss vss sg13_hv_nmos w={wd} l={ld} m=32
xm1a6 tm1 f6p u16 vss sg13_hv_nmos w={ws} l={ls} m=64
xm1b6 tl1 f6n u16 vss sg13_hv_nmos w={ws} l={ls} m=64
xm1u6 u16 gd vss vss sg13_hv_nmos w={wd} l={ld} m=64
xc1p0 xp b1p0 cap_cmim w={cb0} l={cb0}
xs1p0 b1p0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc1p1 xp b1p1 cap_cmim w={cb1} l={cb1}
xs1p1 b1p1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc1p2 xp b1p2 cap_cmim w={cb2} l={cb2}
xs1p2 b1p2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc1p3 xp b1p3 cap_cmim w={cb3} l={cb3}
xs1p3 b1p3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc1p4 xp b1p4 cap_cmim w={cb4} l={cb4}
xs1p4 b1p4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc1p5 xp b1p5 cap_cmim w={cb5} l={cb5}
xs1p5 b1p5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc1p6 xp b1p6 cap_cmim w={cb6} l={cb6}
xs1p6 b1p6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
xc1n0 xn b1n0 cap_cmim w={cb0} l={cb0}
xs1n0 b1n0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc1n1 xn b1n1 cap_cmim w={cb1} l={cb1}
xs1n1 b1n1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc1n2 xn b1n2 cap_cmim w={cb2} l={cb2}
xs1n2 b1n2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc1n3 xn b1n3 cap_cmim w={cb3} l={cb3}
xs1n3 b1n3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc1n4 xn b1n4 cap_cmim w={cb4} l={cb4}
xs1n4 b1n4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc1n5 xn b1n5 cap_cmim w={cb5} l={cb5}
xs1n5 b1n5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc1n6 xn b1n6 cap_cmim w={cb6} l={cb6}
xs1n6 b1n6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
xr2p vddh s2p vss rppd w=2u l=3.7u b=0
xr2n vddh s2n vss rppd w=2u l=3.7u b=0
xq2m1 s2n xp tm2 vss npn13G2 Nx=1
xq2m2 s2p xn tm2 vss npn13G2 Nx=1
xq2l1 s2n s2p tl2 vss npn13G2 Nx=1
xq2l2 s2p s2n tl2 vss npn13G2 Nx=1
xm2t tm2 ib vss vss sg13_hv_nmos w={wu} l={lu} m=112
xm2l tl2 ib vss vss sg13_hv_nmos w={wu} l={lu} m=7
xm2a0 tm2 f0p u20 vss sg13_hv_nmos w={ws} l={ls} m=1
xm2b0 tl2 f0n u20 vss sg13_hv_nmos w={ws} l={ls} m=1
xm2u0 u20 gd vss vss sg13_hv_nmos w={wd} l={ld} m=1
xm2a1 tm2 f1p u21 vss sg13_hv_nmos w={ws} l={ls} m=2
xm2b1 tl2 f1n u21 vss sg13_hv_nmos w={ws} l={ls} m=2
xm2u1 u21 gd vss vss sg13_hv_nmos w={wd} l={ld} m=2
xm2a2 tm2 f2p u22 vss sg13_hv_nmos w={ws} l={ls} m=4
xm2b2 tl2 f2n u22 vss sg13_hv_nmos w={ws} l={ls} m=4
xm2u2 u22 gd vss vss sg13_hv_nmos w={wd} l={ld} m=4
xm2a3 tm2 f3p u23 vss sg13_hv_nmos w={ws} l={ls} m=8
xm2b3 tl2 f3n u23 vss sg13_hv_nmos w={ws} l={ls} m=8
xm2u3 u23 gd vss vss sg13_hv_nmos w={wd} l={ld} m=8
xm2a4 tm2 f4p u24 vss sg13_hv_nmos w={ws} l={ls} m=16
xm2b4 tl2 f4n u24 vss sg13_hv_nmos w={ws} l={ls} m=16
xm2u4 u24 gd vss vss sg13_hv_nmos w={wd} l={ld} m=16
xm2a5 tm2 f5p u25 vss sg13_hv_nmos w={ws} l={ls} m=32
xm2b5 tl2 f5n u25 vss sg13_hv_nmos w={ws} l={ls} m=32
xm2u5 u25 gd vss vss sg13_hv_nmos w={wd} l={ld} m=32
xm2a6 tm2 f6p u26 vss sg13_hv_nmos w={ws} l={ls} m=64
xm2b6 tl2 f6n u26 vss sg13_hv_nmos w={ws} l={ls} m=64
xm2u6 u26 gd vss vss sg13_hv_nmos w={wd} l={ld} m=64
xc2p0 s2p b2p0 cap_cmim w={cb0} l={cb0}
xs2p0 b2p0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc2p1 s2p b2p1 cap_cmim w={cb1} l={cb1}
xs2p1 b2p1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc2p2 s2p b2p2 cap_cmim w={cb2} l={cb2}
xs2p2 b2p2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc2p3 s2p b2p3 cap_cmim w={cb3} l={cb3}
xs2p3 b2p3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc2p4 s2p b2p4 cap_cmim w={cb4} l={cb4}
xs2p4 b2p4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc2p5 s2p b2p5 cap_cmim w={cb5} l={cb5}
xs2p5 b2p5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc2p6 s2p b2p6 cap_cmim w={cb6} l={cb6}
xs2p6 b2p6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
xc2n0 s2n b2n0 cap_cmim w={cb0} l={cb0}
xs2n0 b2n0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc2n1 s2n b2n1 cap_cmim w={cb1} l={cb1}
xs2n1 b2n1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc2n2 s2n b2n2 cap_cmim w={cb2} l={cb2}
xs2n2 b2n2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc2n3 s2n b2n3 cap_cmim w={cb3} l={cb3}
xs2n3 b2n3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc2n4 s2n b2n4 cap_cmim w={cb4} l={cb4}
xs2n4 b2n4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc2n5 s2n b2n5 cap_cmim w={cb5} l={cb5}
xs2n5 b2n5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc2n6 s2n b2n6 cap_cmim w={cb6} l={cb6}
xs2n6 b2n6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
xr3p vddh s3p vss rppd w=2u l=3.7u b=0
xr3n vddh s3n vss rppd w=2u l=3.7u b=0
xq3m1 s3n s2p tm3 vss npn13G2 Nx=1
xq3m2 s3p s2n tm3 vss npn13G2 Nx=1
xq3l1 s3n s3p tl3 vss npn13G2 Nx=1
xq3l2 s3p s3n tl3 vss npn13G2 Nx=1
xm3t tm3 ib vss vss sg13_hv_nmos w={wu} l={lu} m=112
xm3l tl3 ib vss vss sg13_hv_nmos w={wu} l={lu} m=7
xm3a0 tm3 f0p u30 vss sg13_hv_nmos w={ws} l={ls} m=1
xm3b0 tl3 f0n u30 vss sg13_hv_nmos w={ws} l={ls} m=1
xm3u0 u30 gd vss vss sg13_hv_nmos w={wd} l={ld} m=1
xm3a1 tm3 f1p u31 vss sg13_hv_nmos w={ws} l={ls} m=2
xm3b1 tl3 f1n u31 vss sg13_hv_nmos w={ws} l={ls} m=2
xm3u1 u31 gd vss vss sg13_hv_nmos w={wd} l={ld} m=2
xm3a2 tm3 f2p u32 vss sg13_hv_nmos w={ws} l={ls} m=4
xm3b2 tl3 f2n u32 vss sg13_hv_nmos w={ws} l={ls} m=4
xm3u2 u32 gd vss vss sg13_hv_nmos w={wd} l={ld} m=4
xm3a3 tm3 f3p u33 vss sg13_hv_nmos w={ws} l={ls} m=8
xm3b3 tl3 f3n u33 vss sg13_hv_nmos w={ws} l={ls} m=8
xm3u3 u33 gd vss vss sg13_hv_nmos w={wd} l={ld} m=8
xm3a4 tm3 f4p u34 vss sg13_hv_nmos w={ws} l={ls} m=16
xm3b4 tl3 f4n u34 vss sg13_hv_nmos w={ws} l={ls} m=16
xm3u4 u34 gd vss vss sg13_hv_nmos w={wd} l={ld} m=16
xm3a5 tm3 f5p u35 vss sg13_hv_nmos w={ws} l={ls} m=32
xm3b5 tl3 f5n u35 vss sg13_hv_nmos w={ws} l={ls} m=32
xm3u5 u35 gd vss vss sg13_hv_nmos w={wd} l={ld} m=32
xm3a6 tm3 f6p u36 vss sg13_hv_nmos w={ws} l={ls} m=64
xm3b6 tl3 f6n u36 vss sg13_hv_nmos w={ws} l={ls} m=64
xm3u6 u36 gd vss vss sg13_hv_nmos w={wd} l={ld} m=64
xc3p0 s3p b3p0 cap_cmim w={cb0} l={cb0}
xs3p0 b3p0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc3p1 s3p b3p1 cap_cmim w={cb1} l={cb1}
xs3p1 b3p1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc3p2 s3p b3p2 cap_cmim w={cb2} l={cb2}
xs3p2 b3p2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc3p3 s3p b3p3 cap_cmim w={cb3} l={cb3}
xs3p3 b3p3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc3p4 s3p b3p4 cap_cmim w={cb4} l={cb4}
xs3p4 b3p4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc3p5 s3p b3p5 cap_cmim w={cb5} l={cb5}
xs3p5 b3p5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc3p6 s3p b3p6 cap_cmim w={cb6} l={cb6}
xs3p6 b3p6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
xc3n0 s3n b3n0 cap_cmim w={cb0} l={cb0}
xs3n0 b3n0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc3n1 s3n b3n1 cap_cmim w={cb1} l={cb1}
xs3n1 b3n1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc3n2 s3n b3n2 cap_cmim w={cb2} l={cb2}
xs3n2 b3n2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc3n3 s3n b3n3 cap_cmim w={cb3} l={cb3}
xs3n3 b3n3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc3n4 s3n b3n4 cap_cmim w={cb4} l={cb4}
xs3n4 b3n4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc3n5 s3n b3n5 cap_cmim w={cb5} l={cb5}
xs3n5 b3n5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc3n6 s3n b3n6 cap_cmim w={cb6} l={cb6}
xs3n6 b3n6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
xr4p vddh op vss rppd w=2u l=3.7u b=0
xr4n vddh on vss rppd w=2u l=3.7u b=0
xq4m1 on s3p tm4 vss npn13G2 Nx=1
xq4m2 op s3n tm4 vss npn13G2 Nx=1
xq4l1 on op tl4 vss npn13G2 Nx=1
xq4l2 op on tl4 vss npn13G2 Nx=1
xm4t tm4 ib vss vss sg13_hv_nmos w={wu} l={lu} m=112
xm4l tl4 ib vss vss sg13_hv_nmos w={wu} l={lu} m=7
xm4a0 tm4 f0p u40 vss sg13_hv_nmos w={ws} l={ls} m=1
xm4b0 tl4 f0n u40 vss sg13_hv_nmos w={ws} l={ls} m=1
xm4u0 u40 gd vss vss sg13_hv_nmos w={wd} l={ld} m=1
xm4a1 tm4 f1p u41 vss sg13_hv_nmos w={ws} l={ls} m=2
xm4b1 tl4 f1n u41 vss sg13_hv_nmos w={ws} l={ls} m=2
xm4u1 u41 gd vss vss sg13_hv_nmos w={wd} l={ld} m=2
xm4a2 tm4 f2p u42 vss sg13_hv_nmos w={ws} l={ls} m=4
xm4b2 tl4 f2n u42 vss sg13_hv_nmos w={ws} l={ls} m=4
xm4u2 u42 gd vss vss sg13_hv_nmos w={wd} l={ld} m=4
xm4a3 tm4 f3p u43 vss sg13_hv_nmos w={ws} l={ls} m=8
xm4b3 tl4 f3n u43 vss sg13_hv_nmos w={ws} l={ls} m=8
xm4u3 u43 gd vss vss sg13_hv_nmos w={wd} l={ld} m=8
xm4a4 tm4 f4p u44 vss sg13_hv_nmos w={ws} l={ls} m=16
xm4b4 tl4 f4n u44 vss sg13_hv_nmos w={ws} l={ls} m=16
xm4u4 u44 gd vss vss sg13_hv_nmos w={wd} l={ld} m=16
xm4a5 tm4 f5p u45 vss sg13_hv_nmos w={ws} l={ls} m=32
xm4b5 tl4 f5n u45 vss sg13_hv_nmos w={ws} l={ls} m=32
xm4u5 u45 gd vss vss sg13_hv_nmos w={wd} l={ld} m=32
xm4a6 tm4 f6p u46 vss sg13_hv_nmos w={ws} l={ls} m=64
xm4b6 tl4 f6n u46 vss sg13_hv_nmos w={ws} l={ls} m=64
xm4u6 u46 gd vss vss sg13_hv_nmos w={wd} l={ld} m=64
xc4p0 op b4p0 cap_cmim w={cb0} l={cb0}
xs4p0 b4p0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc4p1 op b4p1 cap_cmim w={cb1} l={cb1}
xs4p1 b4p1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc4p2 op b4p2 cap_cmim w={cb2} l={cb2}
xs4p2 b4p2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc4p3 op b4p3 cap_cmim w={cb3} l={cb3}
xs4p3 b4p3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc4p4 op b4p4 cap_cmim w={cb4} l={cb4}
xs4p4 b4p4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc4p5 op b4p5 cap_cmim w={cb5} l={cb5}
xs4p5 b4p5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc4p6 op b4p6 cap_cmim w={cb6} l={cb6}
xs4p6 b4p6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
xc4n0 on b4n0 cap_cmim w={cb0} l={cb0}
xs4n0 b4n0 bt0 vss vss sg13_hv_nmos w={wb0} l={ls}
xc4n1 on b4n1 cap_cmim w={cb1} l={cb1}
xs4n1 b4n1 bt1 vss vss sg13_hv_nmos w={wb1} l={ls}
xc4n2 on b4n2 cap_cmim w={cb2} l={cb2}
xs4n2 b4n2 bt2 vss vss sg13_hv_nmos w={wb2} l={ls}
xc4n3 on b4n3 cap_cmim w={cb3} l={cb3}
xs4n3 b4n3 bt3 vss vss sg13_hv_nmos w={wb3} l={ls}
xc4n4 on b4n4 cap_cmim w={cb4} l={cb4}
xs4n4 b4n4 bt4 vss vss sg13_hv_nmos w={wb4} l={ls}
xc4n5 on b4n5 cap_cmim w={cb5} l={cb5}
xs4n5 b4n5 bt5 vss vss sg13_hv_nmos w={wb5} l={ls}
xc4n6 on b4n6 cap_cmim w={cb6} l={cb6}
xs4n6 b4n6 bt6 vss vss sg13_hv_nmos w={wb6} l={ls}
.ends ring
