Start-up pull-up fails the model check at ss and -20 C
=======================================================

1 Failure
---------

The start-up pull-up of the constant-gm reference was one pfet_01v8 with W = 0.42 um and L = 20 um. At ss and -20 C the operating point aborted with a BSIM4 parameter-check error on that device, so no figure could be taken at ss_cold.

2 Cause and fix
---------------

The kit's bin for that length yields an invalid parameter at the cold slow corner. The pull-up is now a stack of four devices of L = 8 um, which gives about the same current (0.35 uA at tt) and simulates at every corner.

The figures are from operating points of the reference on the schematic, run while it was designed.
