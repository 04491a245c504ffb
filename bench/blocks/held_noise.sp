* blocks: noise current into held nodes (${title})
.include ${header}
.include ${netlist}

${circuit}

* each held node: a DC source behind a 0 V sense source, read as 1 V/A
${holds}

* KLU breaks .noise in ngspice 45
.options sparse
.control
set num_threads=1
${analyses}
.endc
.end
