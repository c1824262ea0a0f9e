# A sample view read alone, as a user's session reads a library
read_liberty $env(VIEW)
puts "read [get_name [lindex [get_libs *] 0]]"
