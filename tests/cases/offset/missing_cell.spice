* expect fail
* no double_tail subcircuit at all
