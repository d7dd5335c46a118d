<!-- Statements that char.datasheet sets into the cell's datasheet, under the section of the same heading. -->

## Figures

At slow_1p08V_m40C the Wilson mirror takes tens of microseconds to settle. An edge that follows soon after the one before is therefore much faster than the library's delay, which starts settled, so a data-to-req margin through this cell cannot be taken from the library at that corner.

## Where it does not convert

The cell is judged at the cold corner with that corner's 100 kHz input. At 10 MHz it does not convert at slow_1p08V_m40C, nor on slow silicon at 25 C with VDD at 1.32 V and VDDL at 0.36 V.
