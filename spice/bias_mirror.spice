* ------------------------------------------------------------------
* bias_mirror.spice  wide-swing cascode bias for the op-amp
* ------------------------------------------------------------------

.subckt bias_mirror ibias pbias ncas vdd vss

* ------------------------------------------------------------------
* NMOS reference, IBIAS 2 uA
* ------------------------------------------------------------------
* 2 uA a 4/4 unit: ID/W 0.5 uA/um, gm/ID 14
xn_ref      ref_tap  ibias  vss      vss  sky130_fd_pr__nfet_01v8  w=4   l=4  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
* cascode, gm/ID 19 at L=1
xn_refcas   ibias    ncas   ref_tap  vss  sky130_fd_pr__nfet_01v8  w=4   l=1  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

* ------------------------------------------------------------------
* NMOS copy into the PMOS diode, 4 uA
* ------------------------------------------------------------------
* two units
xn_out      out_tap  ibias  vss      vss  sky130_fd_pr__nfet_01v8  w=8   l=4  nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16
xn_outcas   pbias    ncas   out_tap  vss  sky130_fd_pr__nfet_01v8  w=8   l=1  nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16

* ------------------------------------------------------------------
* PMOS diode, pbias line
* ------------------------------------------------------------------
* 8/2 finger at 2 uA: ID/W 0.25 uA/um, gm/ID 13, same finger as the op-amp sources
xp_diode    pbias    pbias  vdd      vdd  sky130_fd_pr__pfet_01v8  w=16  l=2  nf=2  ad=4.64  as=4.64  pd=33.16  ps=33.16

* ------------------------------------------------------------------
* Cascode gate line, 2 uA
* ------------------------------------------------------------------
xp_cas      ncas     pbias  vdd      vdd  sky130_fd_pr__pfet_01v8  w=8   l=2  nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
* long weak diode, gives the mirror devices VDS 0.27 V against VDSAT 0.12 V
xn_cas      ncas     ncas   vss      vss  sky130_fd_pr__nfet_01v8  w=1   l=8  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------
* With ncas low the cascodes block IBIAS, ibias rises towards VDD and
* this follower lifts ncas. In operation ibias sits below ncas and the
* device is off.
xn_start    vdd      ibias  ncas     vss  sky130_fd_pr__nfet_01v8  w=1   l=1  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends bias_mirror
