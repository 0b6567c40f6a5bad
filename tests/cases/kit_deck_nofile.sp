* model file that does not exist
.lib cornerMOSlv.lib mos_tt
.include kit_nosuch_models.lib
.end
