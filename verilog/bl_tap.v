// Tap slice.
`celldefine
module bl_tap ();
endmodule
`endcelldefine
