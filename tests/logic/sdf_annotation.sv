module sdf_annotation;
    initial $sdf_annotate(`SDF_FILE, sequencer_tb.dut);
endmodule
