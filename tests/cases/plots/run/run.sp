* run at ss_cold, 2.0 V, -40 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.option seed=1 reltol=1e-4
.temp -40
.param vdd=2.0
.include cells.spice
.param vdd=2.0
.end
