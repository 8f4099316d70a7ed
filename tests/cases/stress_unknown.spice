* A misspelt cell name must not be mistaken for a kit device
.subckt top IN OUT
xl1 IN OUT 0 leaff
.ends top
