module counter (clk,
    en,
    rst,
    count);
 input clk;
 input en;
 input rst;
 output [7:0] count;

 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire _004_;
 wire _005_;
 wire _006_;
 wire _007_;
 wire _009_;
 wire _015_;
 wire _017_;
 wire _018_;
 wire _019_;
 wire _020_;
 wire _021_;
 wire _022_;
 wire _023_;
 wire _024_;
 wire _025_;
 wire _026_;
 wire _027_;
 wire _028_;
 wire _029_;
 wire _030_;
 wire _031_;
 wire _032_;
 wire _033_;
 wire _034_;
 wire _035_;
 wire _036_;
 wire _037_;
 wire _038_;
 wire _039_;
 wire _040_;
 wire _041_;
 wire _042_;
 wire _043_;
 wire _044_;
 wire _045_;
 wire _046_;
 wire _047_;
 wire _048_;
 wire _049_;
 wire _050_;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net1;
 wire net2;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;

 INVx1_ASAP7_75t_R _051_ (.A(_001_),
    .Y(net10));
 INVx1_ASAP7_75t_R _052_ (.A(_000_),
    .Y(net3));
 INVx1_ASAP7_75t_R _053_ (.A(_002_),
    .Y(net4));
 INVx1_ASAP7_75t_R _054_ (.A(_003_),
    .Y(net5));
 INVx1_ASAP7_75t_R _055_ (.A(_004_),
    .Y(net6));
 INVx1_ASAP7_75t_R _057_ (.A(_005_),
    .Y(net7));
 INVx1_ASAP7_75t_R _058_ (.A(_006_),
    .Y(net8));
 INVx1_ASAP7_75t_R _059_ (.A(_007_),
    .Y(net9));
 INVx1_ASAP7_75t_R _060_ (.A(net1),
    .Y(_017_));
 NOR2xp33_ASAP7_75t_R _061_ (.A(_017_),
    .B(_000_),
    .Y(_018_));
 NOR2xp33_ASAP7_75t_R _062_ (.A(_002_),
    .B(_003_),
    .Y(_019_));
 AND2x2_ASAP7_75t_R _063_ (.A(_019_),
    .B(_018_),
    .Y(_020_));
 NAND2xp5_ASAP7_75t_R _064_ (.A(net6),
    .B(net7),
    .Y(_021_));
 NOR2xp33_ASAP7_75t_R _065_ (.A(_006_),
    .B(_021_),
    .Y(_022_));
 AOI21xp5_ASAP7_75t_R _066_ (.A1(_022_),
    .A2(_020_),
    .B(net9),
    .Y(_023_));
 NAND2xp5_ASAP7_75t_R _067_ (.A(_018_),
    .B(_019_),
    .Y(_024_));
 NOR2xp33_ASAP7_75t_R _068_ (.A(_004_),
    .B(_005_),
    .Y(_025_));
 NOR2xp33_ASAP7_75t_R _069_ (.A(_006_),
    .B(_007_),
    .Y(_026_));
 NAND2xp5_ASAP7_75t_R _070_ (.A(_025_),
    .B(_026_),
    .Y(_027_));
 INVx1_ASAP7_75t_R _071_ (.A(net2),
    .Y(_028_));
 OAI21xp5_ASAP7_75t_R _072_ (.A1(_024_),
    .A2(_027_),
    .B(_028_),
    .Y(_029_));
 NOR2xp33_ASAP7_75t_R _073_ (.A(_023_),
    .B(_029_),
    .Y(_030_));
 OAI21xp5_ASAP7_75t_R _075_ (.A1(_024_),
    .A2(_021_),
    .B(_006_),
    .Y(_031_));
 AOI21xp5_ASAP7_75t_R _076_ (.A1(_022_),
    .A2(_020_),
    .B(net2),
    .Y(_032_));
 AND2x2_ASAP7_75t_R _077_ (.A(_032_),
    .B(_031_),
    .Y(_009_));
 AOI21xp5_ASAP7_75t_R _078_ (.A1(_020_),
    .A2(net6),
    .B(net7),
    .Y(_033_));
 OAI21xp5_ASAP7_75t_R _079_ (.A1(_024_),
    .A2(_021_),
    .B(_028_),
    .Y(_034_));
 NOR2xp33_ASAP7_75t_R _080_ (.A(_033_),
    .B(_034_),
    .Y(_035_));
 XNOR2xp5_ASAP7_75t_R _082_ (.A(net6),
    .B(_020_),
    .Y(_036_));
 NOR2xp33_ASAP7_75t_R _083_ (.A(net2),
    .B(_036_),
    .Y(_037_));
 NAND2xp5_ASAP7_75t_R _085_ (.A(net1),
    .B(net3),
    .Y(_038_));
 OAI21xp5_ASAP7_75t_R _086_ (.A1(_002_),
    .A2(_038_),
    .B(_003_),
    .Y(_039_));
 NAND2xp5_ASAP7_75t_R _087_ (.A(_024_),
    .B(_039_),
    .Y(_040_));
 NOR2xp33_ASAP7_75t_R _088_ (.A(net2),
    .B(_040_),
    .Y(_041_));
 XNOR2xp5_ASAP7_75t_R _090_ (.A(net4),
    .B(_018_),
    .Y(_042_));
 NOR2xp33_ASAP7_75t_R _091_ (.A(net2),
    .B(_042_),
    .Y(_043_));
 NAND2xp5_ASAP7_75t_R _093_ (.A(_017_),
    .B(_000_),
    .Y(_044_));
 NAND2xp5_ASAP7_75t_R _094_ (.A(_038_),
    .B(_044_),
    .Y(_045_));
 NOR2xp33_ASAP7_75t_R _095_ (.A(net2),
    .B(_045_),
    .Y(_046_));
 OR2x2_ASAP7_75t_R _097_ (.A(_027_),
    .B(_024_),
    .Y(_047_));
 NAND2xp5_ASAP7_75t_R _098_ (.A(_001_),
    .B(_028_),
    .Y(_048_));
 NOR2xp33_ASAP7_75t_R _099_ (.A(_001_),
    .B(net2),
    .Y(_049_));
 OAI21xp5_ASAP7_75t_R _100_ (.A1(_024_),
    .A2(_027_),
    .B(_049_),
    .Y(_050_));
 OAI21xp5_ASAP7_75t_R _101_ (.A1(_047_),
    .A2(_048_),
    .B(_050_),
    .Y(_015_));
 BUFx2_ASAP7_75t_R clkbuf_0_clk (.A(clk),
    .Y(clknet_0_clk));
 BUFx2_ASAP7_75t_R clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .Y(clknet_1_0__leaf_clk));
 BUFx2_ASAP7_75t_R clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .Y(clknet_1_1__leaf_clk));
 DFFHQNx1_ASAP7_75t_R \count[0]$_SDFFE_PP0P_  (.CLK(clknet_1_0__leaf_clk),
    .D(_046_),
    .QN(_000_));
 DFFHQNx1_ASAP7_75t_R \count[1]$_SDFFE_PP0P_  (.CLK(clknet_1_0__leaf_clk),
    .D(_043_),
    .QN(_002_));
 DFFHQNx1_ASAP7_75t_R \count[2]$_SDFFE_PP0P_  (.CLK(clknet_1_0__leaf_clk),
    .D(_041_),
    .QN(_003_));
 DFFHQNx1_ASAP7_75t_R \count[3]$_SDFFE_PP0P_  (.CLK(clknet_1_0__leaf_clk),
    .D(_037_),
    .QN(_004_));
 DFFHQNx1_ASAP7_75t_R \count[4]$_SDFFE_PP0P_  (.CLK(clknet_1_1__leaf_clk),
    .D(_035_),
    .QN(_005_));
 DFFHQNx1_ASAP7_75t_R \count[5]$_SDFFE_PP0P_  (.CLK(clknet_1_1__leaf_clk),
    .D(_009_),
    .QN(_006_));
 DFFHQNx1_ASAP7_75t_R \count[6]$_SDFFE_PP0P_  (.CLK(clknet_1_1__leaf_clk),
    .D(_030_),
    .QN(_007_));
 DFFHQNx1_ASAP7_75t_R \count[7]$_SDFFE_PP0P_  (.CLK(clknet_1_1__leaf_clk),
    .D(_015_),
    .QN(_001_));
 BUFx2_ASAP7_75t_R input1 (.A(en),
    .Y(net1));
 BUFx2_ASAP7_75t_R input2 (.A(rst),
    .Y(net2));
 BUFx2_ASAP7_75t_R output10 (.A(net10),
    .Y(count[7]));
 BUFx2_ASAP7_75t_R output3 (.A(net3),
    .Y(count[0]));
 BUFx2_ASAP7_75t_R output4 (.A(net4),
    .Y(count[1]));
 BUFx2_ASAP7_75t_R output5 (.A(net5),
    .Y(count[2]));
 BUFx2_ASAP7_75t_R output6 (.A(net6),
    .Y(count[3]));
 BUFx2_ASAP7_75t_R output7 (.A(net7),
    .Y(count[4]));
 BUFx2_ASAP7_75t_R output8 (.A(net8),
    .Y(count[5]));
 BUFx2_ASAP7_75t_R output9 (.A(net9),
    .Y(count[6]));
endmodule
