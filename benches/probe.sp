probe deck
XQ G D1 D2 0 hamvari_quad
VG G 0 0.4
VD1 D1 0 0.3
VD2 D2 0 0.3
.control
set num_threads=1
op
let i1 = -i(VD1)
print i1
echo "x = 1"
.endc
.end
