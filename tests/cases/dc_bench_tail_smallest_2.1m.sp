vga_core dc bench whose smallest tail is just above the record's

.control
foreach tail_current 2.1m 20m 22.6m
  op
end
.endc

.end
