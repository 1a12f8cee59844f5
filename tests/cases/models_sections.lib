* Two sections laid out as the kit's combined library lays them out
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1

.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.include continuous/models_bjt.spice
.include corners/tt.spice
.include rescap/res_typical__cap_typical.spice
.endl tt
.lib nofet
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_bjt.spice
.endl nofet
.lib odd
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
.option scale=1e-6
.endl odd
