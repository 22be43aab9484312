# Unrouted-net count

# Count signal nets that join two or more pins but carry no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    puts "Unrouted net [$net getName]"
    incr unrouted
  }
}

puts "Unrouted nets: $unrouted"
utl::metric_int "route__net__unrouted" $unrouted
