// Small block for the block check tests

module small_block (a, y);
  input a;
  output y;
  wire first_y;
  wire second_y;

  inv_1 first (.A(a), .Y(first_y));
  buf_4 second (.A(first_y), .Y(second_y));
  inv_1 third (.A(second_y), .Y(y));
endmodule
