LPAL inverter hold with swapped inputs

* load the typical models
.lib $PDK_ROOT/$PDK/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../cells/drape_lpal_inv.spice

* drive the supply and power clock
Vvdd vdd 0 1.2
Vpc pc 0 PWL(0 0 12.5n 1.2)

* hold from 12.5 ns, then swap the inputs at 14.6 ns
Vmode mode 0 PWL(0 0 12.5n 0 12.6n 1.2)
Vmode_n mode_n 0 PWL(0 1.2 12.5n 1.2 12.6n 0)
Va a 0 PWL(0 0 14.6n 0 15.6n 1.2)
Va_n a_n 0 PWL(0 1.2 14.6n 1.2 15.6n 0)

* place the cell and its loads
Xdut a a_n mode mode_n y y_n pc vdd 0 drape_lpal_inv
Cy y 0 10f
Cy_n y_n 0 10f

.tran 10p 60n

.control
pre_osdi $PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
echo running transient
run

* sample before the hold and after the move
meas tran y_hold find v(y) at=12.5n
meas tran y_n_hold find v(y_n) at=12.5n
meas tran y_1n find v(y) at=15.6n
meas tran y_n_1n find v(y_n) at=15.6n
meas tran y_5n find v(y) at=19.6n
meas tran y_n_5n find v(y_n) at=19.6n
meas tran y_30n find v(y) at=44.6n
meas tran y_n_30n find v(y_n) at=44.6n

* find when Y crosses 0.6 V after the move
meas tran y_min min v(y) from=14.6n to=60n
if y_min < 0.6
  meas tran y_fall when v(y)=0.6 fall=1 td=14.6n
  let y_delay = (y_fall - 14.6n) * 1e9
  echo Y falls below 0.6 V $&y_delay ns after the move
else
  echo Y falls below 0.6 V never
end

* flag a lost bit
* Start from a failure so that a run without results never reports a pass.
let errors = 1
if y_30n >= 0.6
  let errors = 0
end
echo errors $&errors
.endc

.end
