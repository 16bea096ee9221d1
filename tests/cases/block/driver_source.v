// Block with a driver in each row for the tie tests

module driver_block (a, y);
  input a;
  output y;
  wire drive_y;
  wire first_y;

  bsdrv_4 drive (.A(a), .Y(drive_y));
  inv_1 first (.A(drive_y), .Y(first_y));
  bsdrv_4 hold (.A(first_y), .Y(y));
endmodule
