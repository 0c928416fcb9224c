* rppd sheet resistances by section, in the form of the kit's cornerRES.lib
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 260.0
.ENDL res_typ

.LIB res_wcs
  .param rsh_rppd  = 286.0
  .param rsh_rsil  = 7.7
.ENDL res_wcs

.LIB res_twice
  .param rsh_rppd  = 260.0
  .param rsh_rppd  = 286.0
.ENDL res_twice

.LIB res_garbled
  .param rsh_rppd  = 2x6.0
.ENDL res_garbled
