*---------------------------------------------------------------------------
* darlington.spice : schematic of darlington
*---------------------------------------------------------------------------
* Written by letloop build from design/darlington.toml. Do not edit.

.subckt darlington IN OUT VCC VSS
XRB bias b1 VSS rppd w=0.5u l=1u
XCIN_1 IN inb cap_cmim w=75u l=44.9u
XCIN_2 IN inb cap_cmim w=75u l=44.9u
XRS inb b1 VSS rsil w=16u l=0.5u
XRC1 VCC c1 VSS rppd w=5u l=9.55u
XRE1 e1 VSS VSS rppd w=5u l=4.54u
XQ1 c1 b1 e1 VSS npn13G2 Nx=10
XCC1_1 c1 VSS cap_cmim w=58u l=58u
XCC1_2 c1 VSS cap_cmim w=58u l=58u
XRE2_1 e2 VSS VSS rppd w=15u l=0.5u
XRE2_2 e2 VSS VSS rppd w=15u l=0.5u
XRE2_3 e2 VSS VSS rppd w=15u l=0.5u
XRE2_4 e2 VSS VSS rppd w=15u l=0.5u
XRE2_5 e2 VSS VSS rppd w=15u l=0.5u
XRE2_6 e2 VSS VSS rppd w=15u l=0.5u
XRE2_7 e2 VSS VSS rppd w=15u l=0.5u
XRE2_8 e2 VSS VSS rppd w=15u l=0.5u
XQ2_1 OUT e1 e2 VSS npn13G2 Nx=10
XQ2_2 OUT e1 e2 VSS npn13G2 Nx=10
XQ2_3 OUT e1 e2 VSS npn13G2 Nx=10
XRKT OUT kn VSS rppd w=0.5u l=6.2u
XRSA1 OUT sa VSS rhigh w=0.5u l=6.5u b=1
XQSH OUT kn VSS VSS npn13G2 Nx=10
XRF OUT IN VSS rppd w=2u l=2.7u
XRBIAS_1 VCC OUT VSS rppd w=10.5u l=14.295u
XRBIAS_2 VCC OUT VSS rppd w=10.5u l=14.295u
XRKB kn VSS VSS rhigh w=0.5u l=1.5u b=1
XRSA2 sa sd VSS rhigh w=1u l=13.05u b=21
XCDEC_1 VCC VSS cap_cmim w=58u l=58u
XCDEC_2 VCC VSS cap_cmim w=58u l=58u
XCK kn VSS cap_cmim w=26u l=26u
XRSB VCC sd VSS rhigh w=1u l=13.05u b=27
XRRA VCC rd VSS rhigh w=2u l=12.065u b=47
XRRB rd VSS VSS rhigh w=2u l=11.815u b=71
XRFS1 sd sm VSS rhigh w=0.5u l=13.365u b=99
XRFS2 sm sl VSS rhigh w=0.5u l=13.365u b=99
XRFR1 rd rm VSS rhigh w=0.5u l=13.365u b=99
XRFR2 rm rl VSS rhigh w=0.5u l=13.365u b=99
XQIA cf sl fa VSS npn13G2 Nx=4
XQIB cf rl fb VSS npn13G2 Nx=4
XRFEA fa VSS VSS rhigh w=0.5u l=14u b=11
XRFEB fb VSS VSS rhigh w=0.5u l=14u b=11
XRTR VCC m3 VSS rhigh w=0.5u l=8.5u b=3
XQM3 m3 m3 m2 VSS npn13G2 Nx=1
XQM2 m2 m2 m1 VSS npn13G2 Nx=1
XQM1 m1 m1 VSS VSS npn13G2 Nx=10
XQT t m1 VSS VSS npn13G2 Nx=10
XQA ka fa t VSS npn13G2 Nx=4
XQB kb fb t VSS npn13G2 Nx=4
XQKA cf sd ka VSS npn13G2 Nx=1
XQKB kc rd kb VSS npn13G2 Nx=1
XRLB VCC gi VSS rhigh w=0.5u l=8.5u b=7
XRXB gi kc VSS rhigh w=0.5u l=8.5u b=1
XQF cf gi bias VSS npn13G2 Nx=1
XQCD VCC VCC cf VSS npn13G2 Nx=1
XRPD bias VSS VSS rhigh w=0.5u l=8.5u b=3
XCM_1 gi rl cap_cmim w=58u l=58u
XCM_2 gi rl cap_cmim w=58u l=58u
XCRL rl VSS cap_cmim w=47u l=47u
XCST VCC sl cap_cmim w=68u l=68u
XCSB sl VSS cap_cmim w=56u l=56u
XCBK_1 VCC bias cap_cmim w=58u l=58u
XCBK_2 VCC bias cap_cmim w=58u l=58u
XCBK_3 VCC bias cap_cmim w=58u l=58u
.ends darlington
