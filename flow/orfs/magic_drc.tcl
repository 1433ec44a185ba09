# Magic's full DRC of the flow's final GDS (FLOW_GDS), each rule's markers and their total
gds read $::env(FLOW_GDS)
load phasegen
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup

set total 0
foreach {why boxes} [drc listall why] {
  set count [llength $boxes]
  incr total $count
  puts [format "%6d  %s" $count $why]
}
puts "magic_markers = $total"
quit -noprompt
