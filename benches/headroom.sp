* Eupnea-drive headroom: least VDS - VDSAT through idle and a full-scale step both ways
.include cells.spice
.include leaves.spice
.include supplies.spice
.include initial_guess.spice

.param vdd=1.8
.param vicm=0.9
.param vstep=0.305

* core composed from its leaves as in ed_core, so that the devices keep their schematic names
x1 vdd 0 vip vim vo1p vo1m vo1p vo1m vbn vbp pdb lpb ed_stage1
x2 vdd vddo 0 vo1p vo1m outp outm vcmfb ed_stage2
x3 vdd 0 outp outm vocm vbn vcmfb pd vbp ed_cmfb
xbias vdd 0 ibias vbn vbp pd pdb lp lpb ed_bias
xrnet inp inm vip vim outp outm 0 ed_rnet
rsp sp inp 50
rsm sm inm 50
cl1 outp 0 2p
cl2 outm 0 2p

* The bias block is simulated as extracted, where devices have no stable names, so the pin
* switch MSI is read through a replica that sees its drain, gate and source voltages.
emsid msid 0 ibias 0 1
emsig msig 0 pdb 0 1
emsis msis 0 xbias.vbd 0 1
xmsi msid msig msis 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036
* and so is the lp switch MLP
emlpd mlpd 0 xbias.nlp 0 1
emlpg mlpg 0 lp 0 1
xmlp mlpd mlpg 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* 0.305 V differential step up at 1 us and down at 1.5 us, 1 ns edges
vsp sp 0 pwl(0 {vicm-vstep/4} 1u {vicm-vstep/4} 1.001u {vicm+vstep/4} 1.5u {vicm+vstep/4} 1.501u {vicm-vstep/4})
vsm sm 0 pwl(0 {vicm+vstep/4} 1u {vicm+vstep/4} 1.001u {vicm-vstep/4} 1.5u {vicm-vstep/4} 1.501u {vicm+vstep/4})

.control
set num_threads=1

* devices of the headroom table
save @m.x1.xm0.msky130_fd_pr__nfet_01v8[vds] @m.x1.xm0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xm2c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xm3.msky130_fd_pr__pfet_01v8[vds] @m.x1.xm3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xm4.msky130_fd_pr__pfet_01v8[vds] @m.x1.xm4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xm5.msky130_fd_pr__pfet_01v8[vds] @m.x1.xm5.msky130_fd_pr__pfet_01v8[vdsat]
save @m.x1.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x1.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xm11.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xm11.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xm13.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x2.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x2.xm12.msky130_fd_pr__nfet_01v8[vds] @m.x2.xm12.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x2.xm14.msky130_fd_pr__nfet_01v8[vds] @m.x2.xm14.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x3.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x3.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x3.xma2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x3.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x3.xma1c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x3.xma1c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x3.xma2c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x3.xma2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x3.xma4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x3.xma4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.x3.xma5.msky130_fd_pr__nfet_01v8[vds] @m.x3.xma5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.x3.xmh.msky130_fd_pr__pfet_01v8[vds] @m.x3.xmh.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xmsi.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmsi.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x1.xmls.msky130_fd_pr__nfet_01v8[vds] @m.x1.xmls.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmlp.msky130_fd_pr__nfet_01v8[vds] @m.xmlp.msky130_fd_pr__nfet_01v8[vdsat]
save v(ibias) v(xbias.vbd) v(lp)
tran 0.2n 2u 0.5u

* least VDS - VDSAT of each device over the run
let least = vector(20)
let m0_mv = 1e3*vecmin(@m.x1.xm0.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xm0.msky130_fd_pr__nfet_01v8[vdsat])
let least[0] = m0_mv
let m1_mv = 1e3*vecmin(@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let least[1] = m1_mv
let m2_mv = 1e3*vecmin(@m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let least[2] = m2_mv
let m1c_mv = 1e3*vecmin(@m.x1.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let least[3] = m1c_mv
let m2c_mv = 1e3*vecmin(@m.x1.xm2c.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x1.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let least[4] = m2c_mv
let m3_mv = 1e3*vecmin(@m.x1.xm3.msky130_fd_pr__pfet_01v8[vds] - @m.x1.xm3.msky130_fd_pr__pfet_01v8[vdsat])
let least[5] = m3_mv
let m4_mv = 1e3*vecmin(@m.x1.xm4.msky130_fd_pr__pfet_01v8[vds] - @m.x1.xm4.msky130_fd_pr__pfet_01v8[vdsat])
let least[6] = m4_mv
let mc1_mv = 1e3*vecmin(@m.x1.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let least[7] = mc1_mv
let mc2_mv = 1e3*vecmin(@m.x1.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x1.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let least[8] = mc2_mv
let m11_mv = 1e3*vecmin(@m.x2.xm11.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x2.xm11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let least[9] = m11_mv
let m13_mv = 1e3*vecmin(@m.x2.xm13.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x2.xm13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let least[10] = m13_mv
let m12_mv = 1e3*vecmin(@m.x2.xm12.msky130_fd_pr__nfet_01v8[vds] - @m.x2.xm12.msky130_fd_pr__nfet_01v8[vdsat])
let least[11] = m12_mv
let m14_mv = 1e3*vecmin(@m.x2.xm14.msky130_fd_pr__nfet_01v8[vds] - @m.x2.xm14.msky130_fd_pr__nfet_01v8[vdsat])
let least[12] = m14_mv
let ma1_mv = 1e3*vecmin(@m.x3.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x3.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let least[13] = ma1_mv
let ma2_mv = 1e3*vecmin(@m.x3.xma2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x3.xma2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let least[14] = ma2_mv
let ma4_mv = 1e3*vecmin(@m.x3.xma4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.x3.xma4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let least[15] = ma4_mv
let ma5_mv = 1e3*vecmin(@m.x3.xma5.msky130_fd_pr__nfet_01v8[vds] - @m.x3.xma5.msky130_fd_pr__nfet_01v8[vdsat])
let least[16] = ma5_mv
let m5_mv = 1e3*vecmin(@m.x1.xm5.msky130_fd_pr__pfet_01v8[vds] - @m.x1.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let least[17] = m5_mv
let ma1c_mv = 1e3*vecmin(@m.x3.xma1c.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x3.xma1c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let least[18] = ma1c_mv
let ma2c_mv = 1e3*vecmin(@m.x3.xma2c.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.x3.xma2c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let least[19] = ma2c_mv

* power-down switches that conduct: least VDSAT - VDS, so that each stays a switch
let mh_mv = 1e3*vecmin(@m.x3.xmh.msky130_fd_pr__pfet_01v8[vdsat] - @m.x3.xmh.msky130_fd_pr__pfet_01v8[vds])
let msi_mv = 1e3*vecmin(@m.xmsi.msky130_fd_pr__nfet_01v8_lvt[vdsat] - @m.xmsi.msky130_fd_pr__nfet_01v8_lvt[vds])
* the lp switches, each in the mode where it conducts: MLS in normal, MLP in lp
if mean(v(lp)) > 0.8
  let lpswitch_mv = 1e3*vecmin(@m.xmlp.msky130_fd_pr__nfet_01v8[vdsat] - @m.xmlp.msky130_fd_pr__nfet_01v8[vds])
else
  let lpswitch_mv = 1e3*vecmin(@m.x1.xmls.msky130_fd_pr__nfet_01v8[vdsat] - @m.x1.xmls.msky130_fd_pr__nfet_01v8[vds])
end
let switches = vector(3)
let switches[0] = mh_mv
let switches[1] = msi_mv
let switches[2] = lpswitch_mv

* the ibias pin and the drop across its switch, highest over the run
let pin_v = vecmax(v(ibias))
let switch_drop_mv = 1e3*vecmax(v(ibias) - v(xbias.vbd))
let margin_mv = vecmin(least)
if vecmin(switches) < margin_mv
  let margin_mv = vecmin(switches)
end
print m0_mv m1_mv m2_mv m1c_mv m2c_mv m3_mv m4_mv m5_mv mc1_mv mc2_mv
print m11_mv m13_mv m12_mv m14_mv ma1_mv ma2_mv ma1c_mv ma2c_mv ma4_mv ma5_mv
print mh_mv msi_mv lpswitch_mv pin_v switch_drop_mv
print margin_mv
.endc
.end
