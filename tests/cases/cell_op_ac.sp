Loop margin deck for the cell_op tests
.control
op
.endc
.end
