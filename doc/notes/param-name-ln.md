# Subcircuit parameter named ln

hp_core first declared its mirror length as `.param ln=4u`. ngspice stopped with "Undefined parameter [l]" in
every sg13_lv_nmos instance, because `ln` is the natural logarithm in ngspice expressions and `l={ln}` did not
evaluate. The parameters now use whole words (`lmir`, `lres`, `lfol`, `lsnk`, `lref`).
