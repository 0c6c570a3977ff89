`timescale 1ns / 1ps
// Damaged model for pilar__nand2_1: an AND. The extracted simulation must disagree with it.
module pilar__nand2_1 (input A, input B, output Y);
    assign Y = A & B;
endmodule
