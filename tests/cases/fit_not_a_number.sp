fit test: a value that is not a number
V1 a 0 1
R1 a 0 1k
.control
op
echo "gain_db = big"
.endc
.end
