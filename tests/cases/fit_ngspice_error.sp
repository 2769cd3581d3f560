fit test: an instance of a subcircuit that does not exist
V1 a 0 1
X1 a 0 nokit_cell
.control
op
let gain_db = v(a)
print gain_db
.endc
.end
