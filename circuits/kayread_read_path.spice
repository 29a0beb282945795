.subckt kayread_read_path VDD VSS BL IBIAS EN PRE_N SEL SAE STB DOUT
XCORE VDD VSS BL BLREF IBIAS EN PRE_N SEL SAE STB DOUT kayread_core
XREF VDD VSS BLREF kayread_reference
.ends kayread_read_path
