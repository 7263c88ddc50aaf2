* Written by xschem from xschem/ota_bench.sch of commit f7c0d6e, the grid drawing before the redraw;
* the redrawn schematic must give the same devices on the same nets.
**.subckt ota_bench
VDD VDD 0 {vdd}
V_IDD VDD VDD_DUT 0
I_BIAS VDD IBIAS {ibias}
V_VREF VREF 0 {vref}
V_VTUNE VTUNE 0 {vtune}
V_INP INP 0 {vref}
V_INN INN 0 {vref}
XDUT SUMN SUMP OTAP OTAN MID VREF IBIAS VDD_DUT 0 ota
V_PROBE_P OUTP OTAP dc 0 ac {vprobe}
V_PROBE_N OUTN OTAN dc 0 ac {vprobe_n}
I_PROBE_P 0 OTAP dc 0 ac {iprobe}
I_PROBE_N 0 OTAN dc 0 ac {iprobe_n}
C_LOAD_P OUTP 0 {cload} m=1
C_LOAD_N OUTN 0 {cload} m=1
C_MID MID 0 {c_mid} m=1
C_TOP_OUTP OUTP 0 {c_top_output} m=1
C_TOP_OUTN OUTN 0 {c_top_output} m=1
C_TOP_SUMP SUMP 0 {c_top_summing} m=1
C_TOP_SUMN SUMN 0 {c_top_summing} m=1
XCINP[3] SUMP INP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCINP[2] SUMP INP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCINP[1] SUMP INP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCINP[0] SUMP INP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCINN[3] SUMN INN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCINN[2] SUMN INN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCINN[1] SUMN INN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCINN[0] SUMN INN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCFP[3] SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCFP[2] SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCFP[1] SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCFP[0] SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCFN[3] SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCFN[2] SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCFN[1] SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XCFN[0] SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XM1P[1] OUTP VTUNE SUMP 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1P[0] OUTP VTUNE SUMP 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1N[1] OUTN VTUNE SUMN 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1N[0] OUTN VTUNE SUMN 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRECOVERY1P[1] OUTP VREF SUMP 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRECOVERY1P[0] OUTP VREF SUMP 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRECOVERY2P[1] OUTP VREF SUMP 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRECOVERY2P[0] OUTP VREF SUMP 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRECOVERY1N[1] OUTN VREF SUMN 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRECOVERY1N[0] OUTN VREF SUMN 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRECOVERY2N[1] OUTN VREF SUMN 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMRECOVERY2N[0] OUTN VREF SUMN 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
**** begin user architecture code

.param vprobe=0 iprobe=0 vprobe_n=0 iprobe_n=0
* The outputs and summing nodes start at VREF, since a mismatch sample can otherwise leave the
* operating point on a state outside the rails.
.nodeset v(outp)={vref} v(outn)={vref} v(otap)={vref} v(otan)={vref} v(sump)={vref} v(sumn)={vref} v(mid)={vref}
.csparam vref = vref
.control
set num_threads=1
op
let common = 1000*((v(outp)+v(outn))/2 - vref)
let offset = 1000*(v(outp)-v(outn))
let supply = 1e6*i(v_idd)
echo output_cm_mv = $&common
echo offset_mv = $&offset
echo idd_ua = $&supply
* Differential injection by voltage and by current, for the loop gain.
alterparam vprobe = 1
alterparam vprobe_n = -1
reset
ac dec 40 10 10g
alterparam vprobe = 0
alterparam vprobe_n = 0
alterparam iprobe = 1
alterparam iprobe_n = -1
reset
ac dec 40 10 10g
let beta = -(ac1.v(sumn)-ac1.v(sump))/(ac1.v(outp)-ac1.v(outn))
let tv = -(ac1.v(otap)-ac1.v(otan))/(ac1.v(outp)-ac1.v(outn))
let half = (ac2.i(v_probe_p)-ac2.i(v_probe_n))/2
let ti = -(1 + half)/half
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = loop/beta
let gain_db = db(gain)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac dc_gain_db find gain_db at=10
meas ac ugf when gain_db=0
meas ac crossover when loop_db=0
meas ac crossover_phase find loop_phase when loop_db=0
let ugf_mhz = ugf/1e6
let pm_deg = 180 + crossover_phase
echo dc_gain_db = $&dc_gain_db
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm_deg
.endc

**** end user architecture code
**.ends
.end
