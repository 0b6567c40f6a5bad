* section mos_tt is never closed
.LIB mos_tt
  .param shift_nmos = 1.0

.LIB mos_ss
  .param shift_nmos = 1.1
.ENDL mos_ss
