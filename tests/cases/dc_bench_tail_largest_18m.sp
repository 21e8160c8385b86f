vga_core dc bench without the record's largest tail

.control
foreach tail_current 2m 18m 22.6m
  op
end
.endc

.end
