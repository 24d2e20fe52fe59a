LPAL standby hold read by the next stage

* Models and cells are given here for runs outside signoff, which drops them
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/cells/drape_lpal_inv_vpc.spice
.include build/cells/drape_lpal_inv_vpcb.spice

* Supply and power clocks, VPC rising from its trough at time zero
Vvdd vdd 0 {vdd}
Vvpc vpc 0 SIN({vdd/2} {vdd/2} 20e6 0 0 -90)
Vvpcb vpcb 0 SIN({vdd/2} {vdd/2} 20e6 0 0 90)

* One VPCB input pulse, then every input low; one holder gets a 1 and the other a 0
Vgo go 0 PWL(0 1 24.9n 1 25n 0)
Bone_a one_a 0 V=v(vpcb)*v(go)
Bzero_a_n zero_a_n 0 V=v(vpcb)*v(go)
Cone_a one_a 0 5f
Czero_a_n zero_a_n 0 5f

* Holders run for one evaluation and hold from the VPC peak at 25 ns
Vhold hold 0 PWL(0 0 25n 0 25.2n {vdd})
Vhold_n hold_n 0 PWL(0 {vdd} 25n {vdd} 25.2n 0)
Xone one_a 0 hold hold_n one_y one_y_n vpc vdd 0 drape_lpal_inv_vpc
Xzero 0 zero_a_n hold hold_n zero_y zero_y_n vpc vdd 0 drape_lpal_inv_vpc
Cone_y one_y 0 5f
Cone_y_n one_y_n 0 5f
Czero_y zero_y 0 5f
Czero_y_n zero_y_n 0 5f

* Readers run on VPCB all the time
Vrun run 0 0
Vrun_n run_n 0 {vdd}
Xread_one one_y one_y_n run run_n one_r one_r_n vpcb vdd 0 drape_lpal_inv_vpcb
Xread_zero zero_y zero_y_n run run_n zero_r zero_r_n vpcb vdd 0 drape_lpal_inv_vpcb
Cone_r one_r 0 5f
Cone_r_n one_r_n 0 5f
Czero_r zero_r 0 5f
Czero_r_n zero_r_n 0 5f

.tran 0.05n 160n 0 0.1n

.control
set num_threads=1
run

* Read at the VPCB peak at 150 ns, after 125 ns of standby
meas tran one_r_v find v(one_r) at=150n
meas tran one_r_n_v find v(one_r_n) at=150n
meas tran zero_r_v find v(zero_r) at=150n
meas tran zero_r_n_v find v(zero_r_n) at=150n
meas tran held_high_v find v(one_y_n) at=150n
meas tran supply find v(vdd) at=150n

* Count wrong reads; start from two so that a run without results never passes
let half = supply / 2
let errors = 2
if one_r_v > half
  if one_r_n_v < half
    let errors = errors - 1
  end
end
if zero_r_v < half
  if zero_r_n_v > half
    let errors = errors - 1
  end
end
print held_high_v
echo errors = $&errors
.endc

.end
