// Trim table constants, shared by the register block and the table scan.
package timba_trim_pkg;

`include "timba_trim_table.svh"

endpackage
