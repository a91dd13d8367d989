* one gaussian draw
.param draw = agauss(0, 1, 1)
V1 a 0 {draw}
R1 a 0 1k
.control
op
echo "draw = $&v(a)"
.endc
.end
