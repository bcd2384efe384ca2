library ("weft__tt_025C_1v80") {
  comment : "changed";
}
