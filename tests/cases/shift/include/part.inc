* part
.model core d_cosim simulation="$ROOT/build/ctrl/lib.so"
