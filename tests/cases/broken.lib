/* a Liberty file cut off in the middle of a cell: every reader must name this file */
library (broken) {
  time_unit : "1ns" ;
  cell (pal_buf_p0) {
    area : 58.06 ;
    pin (F) {
      direction : output ;
