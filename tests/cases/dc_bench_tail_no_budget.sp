vga_core dc bench without the tail budget

.control
foreach tail_current 2m 20m
  op
end
.endc

.end
