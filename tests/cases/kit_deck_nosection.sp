* corner section that does not exist
.lib cornerMOSlv.lib mos_nokit
.end
