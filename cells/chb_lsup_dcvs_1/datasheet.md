<!-- Statements that char.datasheet sets into the cell's datasheet, under the section of the same heading. -->

## Where it does not convert

The specification of this reference cell names the typical and slow-hot corners alone. On slow silicon at 25 C it does not convert at the 0.40 V design point, and with VDD at 1.32 V it does not convert at any input rate. At -40 C it does not convert over its VDDL range.
