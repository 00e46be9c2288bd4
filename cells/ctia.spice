.subckt ctia VDD VSS IN VREF OUT IB RST CS0 CS1 CS2 CS3
xota VDD VSS VREF IN OUT IB ctia_ota
xbank VDD VSS IN OUT RST CS0 CS1 CS2 CS3 int_bank
.ends
