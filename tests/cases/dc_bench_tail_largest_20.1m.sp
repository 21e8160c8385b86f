vga_core dc bench with a step just above the record's largest tail

.control
foreach tail_current 2m 20.1m 22.6m
  op
end
.endc

.end
