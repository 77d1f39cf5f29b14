* prints a byte that is not UTF-8
v1 a 0 1
r1 a 0 1k
.control
op
shell printf 'caf\\351\\n'
quit
.endc
.end
