* tt, as signoff writes it, with the kit's library files found through the sourcepath of its .spiceinit
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=3.6
.param vbe_ef=0.845
