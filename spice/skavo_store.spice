* storage row: 32 cells, the reset dummy, read bus and input lines, as drawn by layout/skavo_store.tcl
* The supplies come first: past about 100 ports ngspice renames a node named like a parameter (vdd).

.subckt skavo_store vdd vss vsw park wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16
+ wr17 wr18 wr19 wr20 wr21 wr22 wr23 wr24 wr25 wr26 wr27 wr28 wr29 wr30 wr31 wr32 read1 read1b read2
+ read2b read3 read3b read4 read4b read5 read5b read6 read6b read7 read7b read8 read8b read9 read9b
+ read10 read10b read11 read11b read12 read12b read13 read13b read14 read14b read15 read15b read16
+ read16b read17 read17b read18 read18b read19 read19b read20 read20b read21 read21b read22 read22b
+ read23 read23b read24 read24b read25 read25b read26 read26b read27 read27b read28 read28b read29
+ read29b read30 read30b read31 read31b read32 read32b rst rstb short shortb inp inn vcm xp xn op on

* cells, in row order after the reset dummy
xcell1 wr1 inp inn vcm read1 read1b xp xn op on park vsw vdd vss skavo_cell
xcell2 wr2 inp inn vcm read2 read2b xp xn op on park vsw vdd vss skavo_cell
xcell3 wr3 inp inn vcm read3 read3b xp xn op on park vsw vdd vss skavo_cell
xcell4 wr4 inp inn vcm read4 read4b xp xn op on park vsw vdd vss skavo_cell
xcell5 wr5 inp inn vcm read5 read5b xp xn op on park vsw vdd vss skavo_cell
xcell6 wr6 inp inn vcm read6 read6b xp xn op on park vsw vdd vss skavo_cell
xcell7 wr7 inp inn vcm read7 read7b xp xn op on park vsw vdd vss skavo_cell
xcell8 wr8 inp inn vcm read8 read8b xp xn op on park vsw vdd vss skavo_cell
xcell9 wr9 inp inn vcm read9 read9b xp xn op on park vsw vdd vss skavo_cell
xcell10 wr10 inp inn vcm read10 read10b xp xn op on park vsw vdd vss skavo_cell
xcell11 wr11 inp inn vcm read11 read11b xp xn op on park vsw vdd vss skavo_cell
xcell12 wr12 inp inn vcm read12 read12b xp xn op on park vsw vdd vss skavo_cell
xcell13 wr13 inp inn vcm read13 read13b xp xn op on park vsw vdd vss skavo_cell
xcell14 wr14 inp inn vcm read14 read14b xp xn op on park vsw vdd vss skavo_cell
xcell15 wr15 inp inn vcm read15 read15b xp xn op on park vsw vdd vss skavo_cell
xcell16 wr16 inp inn vcm read16 read16b xp xn op on park vsw vdd vss skavo_cell
xcell17 wr17 inp inn vcm read17 read17b xp xn op on park vsw vdd vss skavo_cell
xcell18 wr18 inp inn vcm read18 read18b xp xn op on park vsw vdd vss skavo_cell
xcell19 wr19 inp inn vcm read19 read19b xp xn op on park vsw vdd vss skavo_cell
xcell20 wr20 inp inn vcm read20 read20b xp xn op on park vsw vdd vss skavo_cell
xcell21 wr21 inp inn vcm read21 read21b xp xn op on park vsw vdd vss skavo_cell
xcell22 wr22 inp inn vcm read22 read22b xp xn op on park vsw vdd vss skavo_cell
xcell23 wr23 inp inn vcm read23 read23b xp xn op on park vsw vdd vss skavo_cell
xcell24 wr24 inp inn vcm read24 read24b xp xn op on park vsw vdd vss skavo_cell
xcell25 wr25 inp inn vcm read25 read25b xp xn op on park vsw vdd vss skavo_cell
xcell26 wr26 inp inn vcm read26 read26b xp xn op on park vsw vdd vss skavo_cell
xcell27 wr27 inp inn vcm read27 read27b xp xn op on park vsw vdd vss skavo_cell
xcell28 wr28 inp inn vcm read28 read28b xp xn op on park vsw vdd vss skavo_cell
xcell29 wr29 inp inn vcm read29 read29b xp xn op on park vsw vdd vss skavo_cell
xcell30 wr30 inp inn vcm read30 read30b xp xn op on park vsw vdd vss skavo_cell
xcell31 wr31 inp inn vcm read31 read31b xp xn op on park vsw vdd vss skavo_cell
xcell32 wr32 inp inn vcm read32 read32b xp xn op on park vsw vdd vss skavo_cell

* reset dummy, at the amplifier end of the bus
xdummy rst rstb short shortb vcm xp xn op on vdd vss skavo_dummy

* dummy capacitors at both ends of the row, every plate on vss
xend1 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xend2 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xend3 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xend4 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends
