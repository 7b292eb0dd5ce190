# Magic's full rules on the built row; prints the count and every rule that fired
cd build/layout
drc style drc(full)
load skavo_store
select top cell
drc check
drc catchup
set count [drc list count total]
foreach {why boxes} [drc listall why] { puts "$why: [llength $boxes]" }
puts "drc_errors = $count"
quit -noprompt
