# Wiring onto the MIM generator cells

## Failure

The first array wired each column by painting metal 4 along the bottom plate's via strip and by dropping via 4 onto the top plates. Magic reported "can't abut or partially overlap between subcells" and "can't overlap those layers": the top plate of the kit's MIM cell is a contact array (mimcc) and its bottom-plate strip is a via 3 array, so a parent may cover the top plate with metal 4 but may not land a via on it, and may not cover part of the strip. Via stacks beside the CMFB caps also sat within 1.34 um of their capm (capm.11).

## Fix

Top plates are joined with metal 4 over the plates and leave through a metal 4 pad below row 0, where the via 4 to the metal 5 drop lands. Bottom plates of C_i1 are joined on the bare metal 3 beside capm, and dummies are shorted through a via 3 in the same place. The array pitch grew to 8.2 um vertically, and the CMFB caps' via stacks moved 1.6 um above the caps.
