# A Magic script that runs to its end

puts "magic_runs_through: first line"
puts "magic_runs_through: last line"
