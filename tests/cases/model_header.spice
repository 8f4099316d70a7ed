* tt, a corner header as sign-off writes it; $KIT stands for the kit's ngspice model folder
.lib $KIT/cornerMOSlv.lib mos_tt
.lib $KIT/cornerMOShv.lib mos_tt
.lib $KIT/cornerRES.lib res_typ
.lib $KIT/cornerCAP.lib cap_typ
.lib $KIT/cornerHBT.lib hbt_typ
.lib $KIT/cornerDIO.lib dio_tt
.include $KIT/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 method=gear abstol=1e-10 vntol=1e-5 rshunt=1e12
.temp 27
.param vdd=3.3
.param vlogic=1.2
.param vref=0.6
