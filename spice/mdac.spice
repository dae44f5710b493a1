* 1.5-bit MDAC

* Transmission gate of LVT devices
* Ron 420 ohm at worst over 0.4 to 1.4 V at ss_cold
.subckt mdac_tg a b en en_b vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends mdac_tg

* Transmission gate for one reference level
* Each passes only VREFP or VREFN, so it is sized for Ron under 500 ohm at 0.4 V and 1.4 V.
* The smaller gate injects less charge into C1 when ph1e opens it.
.subckt mdac_tg_ref a b en en_b vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends mdac_tg_ref

* Capacitors and switches of the MDAC
.subckt mdac_array vinp vinn calp caln vrefp vrefn vcm vcmi smp smpcal tops amp c1out c2out
+ dacp dacn dacz chtrk chhold rst sump sumn outp outn vdd vss

* control complements, minimum inverters
xismpn smp_b smp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xismpp smp_b smp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xismpcaln smpcal_b smpcal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xismpcalp smpcal_b smpcal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xic1outn c1out_b c1out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic1outp c1out_b c1out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xic2outn c2out_b c2out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic2outp c2out_b c2out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidacpn dacp_b dacp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidacpp dacp_b dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidacnn dacn_b dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidacnp dacn_b dacn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidaczn dacz_b dacz vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidaczp dacz_b dacz vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xirstn rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xirstp rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P side
* C1, C2 and CH, 125 fF MIM units; top plates (c0) face the summing node
xc1p0 topp c1bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1p1 topp c1bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1p2 topp c1bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1p3 topp c1bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2p0 topp c2bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2p1 topp c2bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2p2 topp c2bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2p3 topp c2bp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchp0 chbp outp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchp1 chbp outp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchp2 chbp outp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchp3 chbp outp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* sampling
xss1p c1bp vinp smp smp_b vdd vss mdac_tg
xss2p c2bp vinp smp smp_b vdd vss mdac_tg
xsc1p c1bp calp smpcal smpcal_b vdd vss mdac_tg
xsc2p c2bp calp smpcal smpcal_b vdd vss mdac_tg
* NMOS switches at VCMI, about 150 ohm at 0.3 V
xstp topp tops vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* amplify switches, small because the charge they leave on the summing node
* depends on the residue's level and bends the held value
xsap topp amp sump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xso2p c2bp outp c2out c2out_b vdd vss mdac_tg
xso1p c1bp outp c1out c1out_b vdd vss mdac_tg
* DAC levels
xsdpp c1bp vrefp dacp dacp_b vdd vss mdac_tg_ref
xsdnp c1bp vrefn dacn dacn_b vdd vss mdac_tg_ref
xsdzp c1bp vcm dacz dacz_b vdd vss mdac_tg
* hold capacitor
* The hold switch is small because its charge stays on the floating summing node
* after phase 2 and enters the next amplify phase, which the first cycle does not see.
xshtp chbp chtrk vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshhp chbp chhold sump vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
* reset
xsrp sump rst vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* N side
xc1n0 topn c1bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1n1 topn c1bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1n2 topn c1bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1n3 topn c1bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2n0 topn c2bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2n1 topn c2bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2n2 topn c2bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc2n3 topn c2bn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchn0 chbn outn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchn1 chbn outn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchn2 chbn outn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xchn3 chbn outn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xss1n c1bn vinn smp smp_b vdd vss mdac_tg
xss2n c2bn vinn smp smp_b vdd vss mdac_tg
xsc1n c1bn caln smpcal smpcal_b vdd vss mdac_tg
xsc2n c2bn caln smpcal smpcal_b vdd vss mdac_tg
xstn topn tops vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsan topn amp sumn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xso2n c2bn outn c2out c2out_b vdd vss mdac_tg
xso1n c1bn outn c1out c1out_b vdd vss mdac_tg
xsdpn c1bn vrefn dacp dacp_b vdd vss mdac_tg_ref
xsdnn c1bn vrefp dacn dacn_b vdd vss mdac_tg_ref
xsdzn c1bn vcm dacz dacz_b vdd vss mdac_tg
xshtn chbn chtrk vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshhn chbn chhold sumn vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xsrn sumn rst vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output short during reset
xsro outp outn rst rst_b vdd vss mdac_tg
.ends mdac_array

* 1.5-bit MDAC
.subckt mdac vinp vinn calp caln vrefp vrefn vcm vcmi ph1 ph2 smp smpcal tops amp c1out c2out
+ dacp dacn dacz chtrk chhold rst ibias outp outn vdd vss
* switches and capacitors
xarray vinp vinn calp caln vrefp vrefn vcm vcmi smp smpcal tops amp c1out c2out
+ dacp dacn dacz chtrk chhold rst sump sumn outp outn vdd vss mdac_array

* P-side capacitors sit on the OTA input that drives outp through inversion
xota sumn sump outp outn vcmfb vcmref vcmi ibias vdd vss ota

* common-mode feedback
xcmfb outp outn vcm vcmref vcmfb ph1 ph2 vdd vss cmfb
.ends mdac
