vga_core dc bench with a step just above the tail budget

.control
foreach tail_current 2m 20m 22.7m
  op
end
.endc

.end
