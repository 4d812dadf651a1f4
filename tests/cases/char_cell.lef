MACRO probe_other
  SIZE 1.44 BY 3.78 ;
END probe_other
MACRO probe_xpt
  CLASS CORE ;
  SIZE 2.88 BY 3.78 ;
END probe_xpt
