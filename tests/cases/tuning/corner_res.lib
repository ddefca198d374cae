* Sheet resistances of a test corner library
.LIB res_bcs
  .param rsh_rppd  = 234.0
.include resistors_mod.lib
.ENDL res_bcs

.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 260.0
.include resistors_mod.lib
.ENDL res_typ
