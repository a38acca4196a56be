* tt: 1.2 V, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.temp 27
.param supply = 1.2
