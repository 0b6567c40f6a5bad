* corner call with a stray word
.lib cornerMOSlv.lib mos_tt fast
.end
