inline test deck
.include include/part.inc
xdut a b c alr_analog
.end
