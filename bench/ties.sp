Tie cells after power-up

* Models and cells are given here for runs outside signoff, which drops them
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/cells/drape_tiehi.spice
.include build/cells/drape_tielo.spice

* One supply ramps up in 10 ns and one in 1 us, each feeding a tie-high and a tie-low cell
Vfast fast 0 PWL(0 0 10n {vdd})
Vslow slow 0 PWL(0 0 1u {vdd})
Xhi_fast hi_fast fast 0 drape_tiehi
Xlo_fast lo_fast fast 0 drape_tielo
Xhi_slow hi_slow slow 0 drape_tiehi
Xlo_slow lo_slow slow 0 drape_tielo

* Each output drives about four gate inputs and their wire
Chi_fast hi_fast 0 10f
Clo_fast lo_fast 0 10f
Chi_slow hi_slow 0 10f
Clo_slow lo_slow 0 10f

.tran 1n 2u 0 5n

.control
set num_threads=1
run

* Levels 1 us after each supply has settled, in percent of VDD, each cell's under its row's name
meas tran supply find v(fast) at=2u
meas tran hi_fast_v find v(hi_fast) at=2u
meas tran lo_fast_v find v(lo_fast) at=2u
meas tran hi_slow_v find v(hi_slow) at=2u
meas tran lo_slow_v find v(lo_slow) at=2u
let hi_fast_pct = 100 * hi_fast_v / supply
let hi_slow_pct = 100 * hi_slow_v / supply
let lo_fast_pct = 100 * lo_fast_v / supply
let lo_slow_pct = 100 * lo_slow_v / supply
echo high_pct = $&hi_fast_pct
echo high_pct = $&hi_slow_pct
echo low_pct = $&lo_fast_pct
echo low_pct = $&lo_slow_pct
.endc

.end
