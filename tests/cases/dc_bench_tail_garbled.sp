vga_core dc bench with a garbled tail step

.control
foreach tail_current 2m 20x 22.6m
  op
end
.endc

.end
