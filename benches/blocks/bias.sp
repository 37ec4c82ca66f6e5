kenab_bias block testbench

.lib cornerMOShv.lib mos_tt
.temp 27
.param vsup=3.3

.include leaves.spice

* supply, reference and static controls
vsupply sup 0 {vsup}
vcell sup vdd 0
vref sup reftop 0
iref reftop ibias 10u
vpd pddrive 0 0
rpd pddrive pd 1k
vtrim1 trim1drive 0 0
rtrim1 trim1drive trim1 1k
vtrim0 trim0drive 0 {vsup}
rtrim0 trim0drive trim0 1k

x1 vdd 0 ibias pd trim1 trim0 vbn vbnc vbp vbpc pdb kenab_bias

* vbn users
vtail tail 0 0.8
xtail tail vbn 0 0 sg13_hv_nmos w=36u l=2u ng=4
vsink sinkdrain 0 1.0
xsink sinkdrain vbn 0 0 sg13_hv_nmos w=10u l=2u ng=2

* folded branches, gate_p held one output-stage vsg below vdd (0.8 v and the 0.65 v extreme)
vfold1 sup fs1 0
xfold1 fold1 vbp fs1 sup sg13_hv_pmos w=110u l=1u ng=11
ipair1 fold1 0 45u
xcasc1 gatep1 vbpc fold1 sup sg13_hv_pmos w=40u l=0.5u ng=4
vgatep1 sup gatep1 0.8
vfold2 sup fs2 0
xfold2 fold2 vbp fs2 sup sg13_hv_pmos w=110u l=1u ng=11
ipair2 fold2 0 45u
xcasc2 gatep2 vbpc fold2 sup sg13_hv_pmos w=40u l=0.5u ng=4
vgatep2 sup gatep2 0.65

* class-ab chain source
vchain sup chaindrain 1.0
xchain chaindrain vbp sup sup sg13_hv_pmos w=25u l=1u ng=5

* high-swing cascode mirror, input side
imirror sup mirrordrain 65u
xncasc mirrordrain vbnc nbottom 0 sg13_hv_nmos w=20u l=0.5u ng=2
xnbottom nbottom mirrordrain 0 0 sg13_hv_nmos w=40u l=1u ng=4

.control
set num_threads=1
option numdgt=4

op
let vs = v(sup)
set vsupply_value = "$&vs"
alter vtrim0 dc = 0
op
let master_code00 = @n.x1.xm11.nsg13_hv_pmos[ids]
print master_code00
alter vtrim1 dc = $vsupply_value
op
let master_code10 = @n.x1.xm11.nsg13_hv_pmos[ids]
print master_code10
alter vtrim0 dc = $vsupply_value
op
let master_code11 = @n.x1.xm11.nsg13_hv_pmos[ids]
print master_code11
alter vtrim1 dc = 0
op
let master_code01 = @n.x1.xm11.nsg13_hv_pmos[ids]
print master_code01

let vbn_diode_current = @n.x1.xm13.nsg13_hv_nmos[ids]
let tail_current = -i(vtail)
let chain_sink_current = -i(vsink)
let fold_source1_current = i(vfold1)
let fold_source2_current = i(vfold2)
let fold_cascode1_current = -i(vgatep1)
let chain_source_current = -i(vchain)
let mirror_cascode_current = @n.xncasc.nsg13_hv_nmos[ids]
print vbn_diode_current tail_current chain_sink_current fold_source1_current fold_source2_current fold_cascode1_current chain_source_current mirror_cascode_current
let vbn = v(vbn)
let vbp = v(vbp)
let vbpc = v(vbpc)
let vbnc = v(vbnc)
let pdb = v(pdb)
print vbn vbp vbpc vbnc pdb
let fold_source_vsd = v(sup) - v(fold1)
let fold_source_vdsat = @n.xfold1.nsg13_hv_pmos[vdss]
let fold_source_margin = fold_source_vsd - fold_source_vdsat
let mirror_bottom_vds = v(nbottom)
let mirror_bottom_vdsat = @n.xnbottom.nsg13_hv_nmos[vdss]
let mirror_bottom_margin = mirror_bottom_vds - mirror_bottom_vdsat
let fold_cascode_margin = v(fold2) - v(gatep2) - @n.xcasc2.nsg13_hv_pmos[vdss]
let mirror_cascode_margin = v(mirrordrain) - v(nbottom) - @n.xncasc.nsg13_hv_nmos[vdss]
print fold_source_vsd fold_source_vdsat fold_source_margin mirror_bottom_vds mirror_bottom_vdsat mirror_bottom_margin fold_cascode_margin mirror_cascode_margin
let supply_current = i(vcell)
print supply_current

alter vpd dc = $vsupply_value
op
let pd_supply_current = i(vcell)
let pd_reference_current = i(vref)
let pd_vbn = v(vbn)
let pd_vbnc = v(vbnc)
let pd_vbp = v(vbp)
let pd_vbpc = v(vbpc)
let pd_pdb = v(pdb)
let pd_ibias = v(ibias)
print pd_supply_current pd_reference_current pd_vbn pd_vbnc pd_vbp pd_vbpc pd_ibias pd_pdb
.endc

.end
