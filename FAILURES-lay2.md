# Layout failures met redrawing the ota core for the rebuilt boosters (layout/ota.tcl)

| failure | cause | fix |
|---|---|---|
| "xbp2_Mclh s: no free metal4 column" | a metal4 column was kept 0.75 um from every other; booster_p's 2-finger L = 0.2 um device has its columns 0.58 um apart | columns kept 0.55 um apart (0.3 um pads, 0.21 um metal4 space) |
| LVS: booster_p's x, ls and dr one net (each side) | the finger widths were Tcl integers, so `$fw/4` gave 0 for the 2 um fingers: the drain and source straps of XMin and XMr lay on one line | finger width kept as a double |
| Cnt.c and Cnt.g2 at the ends of the vss and vdd ties | Magic centres its contact row in a tie strip; for some lengths the end contacts sit 0.06 um from the active's end (0.07 needed) | each tie strip cut to 0.34 n + 0.06 um long, which leaves 0.12 um at each end |
| M2.b (notch) at the rising drain of XMin and XMr | the label's centre lies 5 nm off the column's, so a rise that began above the strap's via pad left a 0.005 um step facing the pad's edge | a rise from a strapped terminal starts inside its via pad |
| spec: ota_core at ss_cold gave no value (AC: "trouble with node iref") | from zero the extracted core's operating point failed at ss_cold (gmin, source stepping and transient start all failed); the schematic solved | the bench starts its outputs at vdd/2 (.nodeset); every corner then solves |
| a failed Magic run left the old GDS in place for the checks | the Makefile did not look at Magic's log | the target is removed first and the make fails unless the log has the script's last line |
