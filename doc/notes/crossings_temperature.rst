Crossings: temperature dropped from the reference decks
=======================================================

1 Failure
---------

In make crossings on 323ba21 the supply_fall run of the ss, 85 C crossing was written to a folder named for the plain ss_cold corner, and its netlist header read -20 C. The temperature crossings of the startup, supply_fall, supply_disturb, ota_loop and sample_settle decks had therefore run at the corner's own temperature.

2 Cause
-------

signoff refuses a supply setting that a deck never names, so make crossings passes a deck only the settings whose names appear in braces in it. The temperature never appears in braces, because it reaches every deck through the corner's header as .temp, so the filter dropped it from every deck except those that happen to name it.

3 Fix
-----

The temperature setting is always passed. A one-bench run of supply_fall at ss_cold with temp=85 then wrote its run to ss_cold_temp_85.0 with an 85 C header, and the test of the filter holds a case for it. The record of the run on 323ba21 was not kept, and the crossings were run again on the repaired tree.
