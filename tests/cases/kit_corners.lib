* mos corner sections for the kit reader tests, without a fast corner
.LIB mos_tt
  .param shift_nmos = 1.0
.ENDL mos_tt

.LIB mos_tt_stat
  .param shift_nmos_norm = 1.0
.ENDL mos_tt_stat

.LIB mos_ss
  .param shift_nmos = 1.1
.ENDL mos_ss

.lib mos_ss_mismatch
  .param shift_nmos = 1.1
.endl

.LIB mos_sf
  .param shift_nmos = 1.1
.ENDL mos_sf
