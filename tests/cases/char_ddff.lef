# Stand-in abstract of ovr_ddff_1 for the unit tests, read only for its SIZE
MACRO ovr_ddff_1
  SIZE 27.6 BY 5.44 ;
END ovr_ddff_1
