# A Magic script that stops on an error before its last line

puts "magic_stops_early: before the error"
error "magic_stops_early: deliberate stop"
puts "magic_stops_early: after the error"
