# Keep every source instance

# Mark the signal nets dont_touch before the supply nets exist, so that
# the grid can still give VDD and VSS their pins
set_dont_touch [get_nets *]

# Connect the supplies before the instances are marked, because global_connect
# skips dont_touch instances
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Mark every instance, because remove_buffers and the repair steps delete
# or resize any one-input cell with Y = A, which buf_4 is
set_dont_touch [get_cells *]
puts "dont_touch: [llength [get_cells *]] instances, [llength [get_nets *]] nets"
