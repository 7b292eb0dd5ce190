* storage array: the row of cells and read bus, with its select drivers

.subckt skavo_array tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34
+ inp inn vcm amp_reset sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ xp xn op on park vctrl vctrlp vdd vss short

* switched rail for the write drivers
Xrail park vsw vdd vss skavo_rail_array

* cells, reset dummy, read bus and input lines, drawn as one row
xstore vdd vss vsw park tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 read1 read1b read2 read2b read3 read3b read4 read4b read5 read5b read6 read6b read7 read7b
+ read8 read8b read9 read9b read10 read10b read11 read11b read12 read12b read13 read13b read14
+ read14b read15 read15b read16 read16b read17 read17b read18 read18b read19 read19b read20 read20b
+ read21 read21b read22 read22b read23 read23b read24 read24b read25 read25b read26 read26b read27
+ read27b read28 read28b read29 read29b read30 read30b read31 read31b read32 read32b rst rstb short
+ shortb inp inn vcm xp xn op on skavo_store

* written dummy cells on taps 33 and 34, never read
* Cells 31 and 32 then have written successors two and three stages on, whose write starts kick the
* input lines as they do for every other cell.
xwrite33 tap33 inp inn vcm vss vdd vcm vcm vcm vcm park vsw vdd vss skavo_cell
xwrite34 tap34 inp inn vcm vss vdd vcm vcm vcm vcm park vsw vdd vss skavo_cell

* drivers, their delays on the write drivers' rail and the line's held control voltages
xdrivers vdd vss vsw park vctrl vctrlp amp_reset sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 rst rstb short shortb
+ read1 read1b read2 read2b read3 read3b read4 read4b read5 read5b read6 read6b read7 read7b read8 read8b
+ read9 read9b read10 read10b read11 read11b read12 read12b read13 read13b read14 read14b read15 read15b read16 read16b
+ read17 read17b read18 read18b read19 read19b read20 read20b read21 read21b read22 read22b read23 read23b read24 read24b
+ read25 read25b read26 read26b read27 read27b read28 read28b read29 read29b read30 read30b read31 read31b read32 read32b
+ skavo_drivers

* wire estimates
* The plan puts the cells in one row at a 25 um pitch with the dummy next to the amplifier, so the
* read bus, the input lines and vcm run about 830 um, with metal 2 next to neighbours taken as
* 0.12 fF/um. The drawn row (28 um pitch) extracts about 227 fF on each bus input instead, and is not
* yet simulated in place of these estimates.
* Each driver channel sits under its own cell, so a select line is short (5 fF).
cwxp xp vss 100f
cwxn xn vss 100f
cwop op vss 100f
cwon on vss 100f
cwinp inp vss 100f
cwinn inn vss 100f
cwvcm vcm vss 100f
cwread1 read1 vss 5f
cwread1b read1b vss 5f
cwread2 read2 vss 5f
cwread2b read2b vss 5f
cwread3 read3 vss 5f
cwread3b read3b vss 5f
cwread4 read4 vss 5f
cwread4b read4b vss 5f
cwread5 read5 vss 5f
cwread5b read5b vss 5f
cwread6 read6 vss 5f
cwread6b read6b vss 5f
cwread7 read7 vss 5f
cwread7b read7b vss 5f
cwread8 read8 vss 5f
cwread8b read8b vss 5f
cwread9 read9 vss 5f
cwread9b read9b vss 5f
cwread10 read10 vss 5f
cwread10b read10b vss 5f
cwread11 read11 vss 5f
cwread11b read11b vss 5f
cwread12 read12 vss 5f
cwread12b read12b vss 5f
cwread13 read13 vss 5f
cwread13b read13b vss 5f
cwread14 read14 vss 5f
cwread14b read14b vss 5f
cwread15 read15 vss 5f
cwread15b read15b vss 5f
cwread16 read16 vss 5f
cwread16b read16b vss 5f
cwread17 read17 vss 5f
cwread17b read17b vss 5f
cwread18 read18 vss 5f
cwread18b read18b vss 5f
cwread19 read19 vss 5f
cwread19b read19b vss 5f
cwread20 read20 vss 5f
cwread20b read20b vss 5f
cwread21 read21 vss 5f
cwread21b read21b vss 5f
cwread22 read22 vss 5f
cwread22b read22b vss 5f
cwread23 read23 vss 5f
cwread23b read23b vss 5f
cwread24 read24 vss 5f
cwread24b read24b vss 5f
cwread25 read25 vss 5f
cwread25b read25b vss 5f
cwread26 read26 vss 5f
cwread26b read26b vss 5f
cwread27 read27 vss 5f
cwread27b read27b vss 5f
cwread28 read28 vss 5f
cwread28b read28b vss 5f
cwread29 read29 vss 5f
cwread29b read29b vss 5f
cwread30 read30 vss 5f
cwread30b read30b vss 5f
cwread31 read31 vss 5f
cwread31b read31b vss 5f
cwread32 read32 vss 5f
cwread32b read32b vss 5f
.ends
