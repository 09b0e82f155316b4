# Refusal case: the file is a list, not a mapping
- vdd
- vcom
