* model files of the typical corner
.lib cornerMOSlv.lib mos_tt
.end
