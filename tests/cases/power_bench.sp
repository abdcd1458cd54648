* power_bench.sp    bench of power_cell.spice, hand-made
.include power_cell.spice
xdut na nb 0 cell
* the bench's own load, which the cell's figures leave out
cload na 0 1p
.end
