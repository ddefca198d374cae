* A corner library without its typical section
.LIB res_bcs
  .param rsh_rppd  = 234.0
.ENDL res_bcs
