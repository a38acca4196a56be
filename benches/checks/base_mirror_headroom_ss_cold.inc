* ss_cold: 1.14 V, -40 C
.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.temp -40
.param supply = 1.14
