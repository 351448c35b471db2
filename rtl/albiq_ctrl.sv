// ----------------------------------------------------------------------------
// albiq_ctrl.sv : Albiq control logic on the reference clock
// ----------------------------------------------------------------------------

// ---------------------------------------------------------------- defaults
// albiq/control.py holds the same values, and the logic bench fails when the
// two differ. The co-simulation wrapper takes its defaults from here too, and
// the package stays in this file because vlnggen is given two sources.
/* verilator lint_off DECLFILENAME */
package albiq_ctrl_defaults;
  localparam int BIAS_WAIT_CYCLES      = 100;
  localparam int VCO_WAIT_CYCLES       = 20;
  localparam int PUMP_WAIT_CYCLES      = 25;
  localparam int STEP_WAIT_CYCLES      = 16;
  localparam int WINDOW_CYCLES         = 256;
  localparam int TARGET_COUNT          = 1280;
  localparam int STEP_COUNTS           = 10;
  localparam int LOCK_TIMEOUT_CYCLES   = 400;
  localparam int LOCK_CLEAN_CYCLES     = 128;
  localparam int UNLOCK_UNCLEAN_CYCLES = 4;
  localparam int COUNT_TOLERANCE       = 2;
  localparam int IQ_SETTLE_CYCLES      = 40;
  localparam int KEEP_MID              = 16;
  localparam int MONITOR_WAIT_CYCLES   = 4;
  localparam int MONITOR_START_CYCLES  = 60;
  localparam int WAKE_TIMEOUT_CYCLES   = 400;
  localparam int SYNC_STAGES           = 2;
  localparam int COUNT_STOP_CYCLES     = 4;
  localparam int RAIL_LOW_TAP          = 3;
  localparam int RAIL_HIGH_TAP         = 30;
endpackage
/* verilator lint_on DECLFILENAME */

module albiq_ctrl #(
  parameter int BIAS_WAIT_CYCLES      = albiq_ctrl_defaults::BIAS_WAIT_CYCLES,
  parameter int VCO_WAIT_CYCLES       = albiq_ctrl_defaults::VCO_WAIT_CYCLES,
  parameter int PUMP_WAIT_CYCLES      = albiq_ctrl_defaults::PUMP_WAIT_CYCLES,
  parameter int STEP_WAIT_CYCLES      = albiq_ctrl_defaults::STEP_WAIT_CYCLES,
  parameter int WINDOW_CYCLES         = albiq_ctrl_defaults::WINDOW_CYCLES,
  parameter int TARGET_COUNT          = albiq_ctrl_defaults::TARGET_COUNT,
  parameter int STEP_COUNTS           = albiq_ctrl_defaults::STEP_COUNTS,
  parameter int LOCK_TIMEOUT_CYCLES   = albiq_ctrl_defaults::LOCK_TIMEOUT_CYCLES,
  parameter int LOCK_CLEAN_CYCLES     = albiq_ctrl_defaults::LOCK_CLEAN_CYCLES,
  parameter int UNLOCK_UNCLEAN_CYCLES = albiq_ctrl_defaults::UNLOCK_UNCLEAN_CYCLES,
  parameter int COUNT_TOLERANCE       = albiq_ctrl_defaults::COUNT_TOLERANCE,
  parameter int IQ_SETTLE_CYCLES      = albiq_ctrl_defaults::IQ_SETTLE_CYCLES,
  parameter int KEEP_MID              = albiq_ctrl_defaults::KEEP_MID,
  parameter int MONITOR_WAIT_CYCLES   = albiq_ctrl_defaults::MONITOR_WAIT_CYCLES,
  parameter int MONITOR_START_CYCLES  = albiq_ctrl_defaults::MONITOR_START_CYCLES,
  parameter int WAKE_TIMEOUT_CYCLES   = albiq_ctrl_defaults::WAKE_TIMEOUT_CYCLES,
  parameter int SYNC_STAGES           = albiq_ctrl_defaults::SYNC_STAGES,
  parameter int COUNT_STOP_CYCLES     = albiq_ctrl_defaults::COUNT_STOP_CYCLES,
  parameter int RAIL_LOW_TAP          = albiq_ctrl_defaults::RAIL_LOW_TAP,
  parameter int RAIL_HIGH_TAP         = albiq_ctrl_defaults::RAIL_HIGH_TAP
) (
  input  logic       clk, rst_n, standby,
  input  logic       pre, early, late, cmp, above,
  input  logic       psel, penable, pwrite,
  input  logic [2:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready, pslverr,
  output logic       bias_en, vco_en, cp_en, preset, pfd_rst, div_rst, run,
  output logic [3:0] bank,
  output logic [4:0] trim,
  output logic [4:0] keep,
  output logic       mon_en, chop, strobe, locked, irq);

  localparam int BANK_BITS  = $bits(bank);
  localparam int TRIM_BITS  = $bits(trim);
  localparam int KEEP_BITS  = $bits(keep);
  localparam int KEEP_STEP_BITS = $clog2(KEEP_BITS);
  localparam int COUNT_BITS = 11;
  localparam int PRE_BITS   = COUNT_BITS - 1;
  localparam int TIMER_BITS = 16;
  localparam int RAIL_WAIT  = MONITOR_WAIT_CYCLES + SYNC_STAGES;

  localparam logic [TRIM_BITS-1:0]  TRIM_MID   = 1 << (TRIM_BITS - 1);
  localparam logic [BANK_BITS-1:0]  BANK_MID   = 1 << (BANK_BITS - 1);
  localparam logic [KEEP_BITS-1:0]  KEEP_HALF  = 1 << (KEEP_BITS - 1);
  localparam logic [KEEP_BITS-1:0]  KEEP_START = KEEP_BITS'(KEEP_MID);
  localparam logic [KEEP_BITS-1:0]  RAIL_LOW   = KEEP_BITS'(RAIL_LOW_TAP);
  localparam logic [KEEP_BITS-1:0]  RAIL_HIGH  = KEEP_BITS'(RAIL_HIGH_TAP);
  localparam logic [PRE_BITS-1:0]   PRE_FULL   = '1;

  // ---------------------------------------------------------------- addresses
  localparam logic [2:0] ADDR_CTRL       = 3'h0;
  localparam logic [2:0] ADDR_BANK       = 3'h1;
  localparam logic [2:0] ADDR_TRIM       = 3'h2;
  localparam logic [2:0] ADDR_STATUS     = 3'h3;
  localparam logic [2:0] ADDR_COUNT_LOW  = 3'h4;
  localparam logic [2:0] ADDR_COUNT_HIGH = 3'h5;

  typedef enum logic [3:0] {
    S_OFF       = 4'd0,
    S_BIAS      = 4'd1,
    S_VCO       = 4'd2,
    S_SEARCH    = 4'd3,
    S_PUMP      = 4'd4,
    S_LOCK      = 4'd5,
    S_RETRY     = 4'd6,
    S_TRIM      = 4'd7,
    S_READY     = 4'd8,
    S_KEEP      = 4'd9,
    S_STANDBY   = 4'd10,
    S_WAKE_VCO  = 4'd11,
    S_WAKE_LOCK = 4'd12,
    S_FAIL      = 4'd13
  } state_t;

  typedef enum logic [2:0] {
    W_IDLE, W_ARM, W_OPEN, W_STOP, W_DONE
  } window_t;

  typedef enum logic [1:0] {
    T_SETTLE, T_STROBE, T_WAIT
  } trim_step_t;

  typedef enum logic [1:0] {
    R_IDLE, R_LOW, R_HIGH
  } rail_t;

  state_t                  state, target;
  logic [TIMER_BITS-1:0]   timer;
  logic                    timer_done;

  // ---------------------------------------------------------------- reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ---------------------------------------------------------------- input synchronisers
  // The flag chain is held unclean while the loop is open, so that a lock
  // count never starts on a sample taken before the release.
  logic                   loop_closed;
  logic [SYNC_STAGES-1:0] flag_sync, cmp_sync, above_sync, standby_sync, pre_sync;
  logic                   unclean, cmp_now, above_now, standby_pin, pre_now;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      flag_sync    <= '1;
      cmp_sync     <= '0;
      above_sync   <= '0;
      standby_sync <= '0;
      pre_sync     <= '0;
    end else begin
      flag_sync    <= loop_closed ? {flag_sync[SYNC_STAGES-2:0], early | late} : '1;
      cmp_sync     <= {cmp_sync[SYNC_STAGES-2:0], cmp};
      above_sync   <= {above_sync[SYNC_STAGES-2:0], above};
      standby_sync <= {standby_sync[SYNC_STAGES-2:0], standby};
      pre_sync     <= {pre_sync[SYNC_STAGES-2:0], pre};
    end

  assign unclean     = flag_sync[SYNC_STAGES-1];
  assign cmp_now     = cmp_sync[SYNC_STAGES-1];
  assign above_now   = above_sync[SYNC_STAGES-1];
  assign standby_pin = standby_sync[SYNC_STAGES-1];
  assign pre_now     = pre_sync[SYNC_STAGES-1];

  // ---------------------------------------------------------------- prescaler counter
  // Counts rising edges of pre and is cleared asynchronously from the
  // reference domain, so a dead oscillator reads zero. run gates the
  // prescaler, so pre is frozen whenever the clear changes or the count is
  // read, and its frozen state is the count's least significant bit.
  logic                count_clear;
  logic [PRE_BITS-1:0] pre_count;

  always_ff @(posedge pre or posedge count_clear)
    if (count_clear)                pre_count <= '0;
    else if (pre_count != PRE_FULL) pre_count <= pre_count + 1'b1;

  // ---------------------------------------------------------------- count windows
  window_t                wphase;
  logic [TIMER_BITS-1:0]  wtimer;
  logic [COUNT_BITS-1:0]  count_last;
  logic                   window_run, window_done, window_judged, count_miss;
  logic                   search_measure, pre_start;

  assign window_run  = loop_closed || (state == S_SEARCH && search_measure);
  assign window_done = wphase == W_DONE;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      wphase        <= W_IDLE;
      wtimer        <= '0;
      count_clear   <= 1'b1;
      run           <= 1'b0;
      window_judged <= 1'b0;
      pre_start     <= 1'b0;
      count_last    <= '0;
    end else if (!window_run) begin
      wphase      <= W_IDLE;
      count_clear <= 1'b1;
      run         <= 1'b0;
    end else begin
      case (wphase)
        W_IDLE: begin
          wphase        <= W_ARM;
          count_clear   <= 1'b0;
          window_judged <= locked;
        end
        W_ARM: begin
          wphase    <= W_OPEN;
          run       <= 1'b1;
          pre_start <= pre_now;
          wtimer    <= TIMER_BITS'(WINDOW_CYCLES - 1);
        end
        W_OPEN:
          if (wtimer == 0) begin
            wphase <= W_STOP;
            run    <= 1'b0;
            wtimer <= TIMER_BITS'(COUNT_STOP_CYCLES - 1);
          end else
            wtimer <= wtimer - 1'b1;
        // I edges = 2 rises of pre + state before - state after
        W_STOP:
          if (wtimer == 0) begin
            wphase     <= W_DONE;
            count_last <= (pre_count == '0 && !pre_start) ? '0 : {pre_count, pre_start} - COUNT_BITS'(pre_now);
          end else
            wtimer <= wtimer - 1'b1;
        default: begin
          wphase      <= W_IDLE;
          count_clear <= 1'b1;
        end
      endcase
    end

  assign count_miss = window_done && window_judged &&
                      (int'(count_last) > TARGET_COUNT + COUNT_TOLERANCE ||
                       int'(count_last) < TARGET_COUNT - COUNT_TOLERANCE);

  // ---------------------------------------------------------------- lock detect
  // A clean run of LOCK_CLEAN_CYCLES bounds the slip, and the vctrl monitor
  // then checks vctrl between two taps before the flag rises. A tap outside
  // the window or an unclean sample during the check starts a new run.
  // The monitor is enabled for as long as the flag is low, so it has run
  // for the whole clean run before its first decision. Its bias takes about
  // 0.3 us to come up, and until then it reads below.
  localparam int CLEAN_BITS   = $clog2(LOCK_CLEAN_CYCLES + 1);
  localparam int UNCLEAN_BITS = $clog2(UNLOCK_UNCLEAN_CYCLES + 1);
  localparam int RAIL_BITS    = $clog2(RAIL_WAIT + 1);

  logic [CLEAN_BITS-1:0]   clean_count;
  logic [UNCLEAN_BITS-1:0] unclean_count;
  logic                    lock_lost, rail_allowed, rail_pass, rail_fail, run_complete;
  logic                    monitor_lock;
  rail_t                   rail, rail_next;
  logic [RAIL_BITS-1:0]    rail_timer;

  assign lock_lost    = loop_closed && locked &&
                        ((unclean && int'(unclean_count) == UNLOCK_UNCLEAN_CYCLES - 1) || count_miss);
  assign run_complete = !locked && !unclean && int'(clean_count) == LOCK_CLEAN_CYCLES - 1;
  assign rail_allowed = loop_closed && state != S_KEEP && target == state;
  assign monitor_lock = !locked && (target == S_LOCK || target == S_WAKE_LOCK ||
                                    target == S_TRIM || target == S_READY);

  always_comb begin
    rail_next = rail;
    rail_pass = 1'b0;
    rail_fail = 1'b0;
    if (!rail_allowed || unclean || lock_lost)
      rail_next = R_IDLE;
    else
      case (rail)
        R_IDLE: if (run_complete) rail_next = R_LOW;
        R_LOW:
          if (rail_timer == 0) begin
            if (above_now) rail_next = R_HIGH;
            else           rail_next = R_IDLE;
            rail_fail = !above_now;
          end
        default:
          if (rail_timer == 0) begin
            rail_next = R_IDLE;
            rail_pass = !above_now;
            rail_fail = above_now;
          end
      endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rail       <= R_IDLE;
      rail_timer <= '0;
    end else begin
      rail <= rail_next;
      if (rail_next != rail)  rail_timer <= RAIL_BITS'(RAIL_WAIT - 1);
      else if (rail_timer != 0) rail_timer <= rail_timer - 1'b1;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      clean_count   <= '0;
      unclean_count <= '0;
      locked        <= 1'b0;
    end else if (!loop_closed) begin
      clean_count   <= '0;
      unclean_count <= '0;
      locked        <= 1'b0;
    end else if (lock_lost) begin
      clean_count   <= '0;
      unclean_count <= '0;
      locked        <= 1'b0;
    end else if (unclean) begin
      clean_count <= '0;
      if (int'(unclean_count) != UNLOCK_UNCLEAN_CYCLES) unclean_count <= unclean_count + 1'b1;
    end else begin
      unclean_count <= '0;
      if (rail_fail)                                         clean_count <= '0;
      else if (int'(clean_count) != LOCK_CLEAN_CYCLES)       clean_count <= clean_count + 1'b1;
      if (rail_pass) locked <= 1'b1;
    end

  // ---------------------------------------------------------------- registers
  logic                 enable, standby_bit, restart, bank_override, trim_override;
  logic [BANK_BITS-1:0] bank_value, bank_code;
  logic [TRIM_BITS-1:0] trim_value, trim_code;
  logic [7:0]           count_low;
  logic [2:0]           count_high;
  logic                 lost_lock, search_fail, cal_fail, wake_fallback;
  logic [2:0]           phase;
  logic                 access, mapped, write;

  logic unused_pwdata;
  assign unused_pwdata = ^pwdata[7:5];

  assign access  = psel && penable;
  assign mapped  = paddr <= ADDR_COUNT_HIGH;
  assign pslverr = access && (!mapped || (pwrite && paddr >= ADDR_COUNT_LOW));
  assign write   = access && pwrite && !pslverr;
  assign pready  = 1'b1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable        <= 1'b0;
      standby_bit   <= 1'b0;
      restart       <= 1'b0;
      bank_override <= 1'b0;
      trim_override <= 1'b0;
      bank_value    <= '0;
      trim_value    <= TRIM_MID;
      count_high    <= '0;
    end else begin
      restart <= write && paddr == ADDR_CTRL && pwdata[2];
      if (write && paddr == ADDR_CTRL) begin
        enable        <= pwdata[0];
        standby_bit   <= pwdata[1];
        bank_override <= pwdata[3];
        trim_override <= pwdata[4];
      end
      if (write && paddr == ADDR_BANK) bank_value <= pwdata[BANK_BITS-1:0];
      if (write && paddr == ADDR_TRIM) trim_value <= pwdata[TRIM_BITS-1:0];
      if (access && !pwrite && paddr == ADDR_COUNT_LOW) count_high <= count_last[COUNT_BITS-1:8];
    end

  // Setting wins over a clear in the same cycle.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                                           lost_lock <= 1'b0;
    else if (lock_lost)                                     lost_lock <= 1'b1;
    else if (write && paddr == ADDR_STATUS && pwdata[1])    lost_lock <= 1'b0;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) irq <= 1'b0;
    else          irq <= lost_lock || search_fail || cal_fail;

  always_comb begin
    prdata = '0;
    if (psel)
      case (paddr)
        ADDR_CTRL:       prdata = {3'b0, trim_override, bank_override, 1'b0, standby_bit, enable};
        ADDR_BANK:       prdata = 8'(bank);
        ADDR_TRIM:       prdata = 8'(trim);
        ADDR_STATUS:     prdata = {phase, wake_fallback, cal_fail, search_fail, lost_lock, locked};
        ADDR_COUNT_LOW:  prdata = count_low;
        ADDR_COUNT_HIGH: prdata = 8'(count_high);
        default:         prdata = '0;
      endcase
  end

  assign count_low = count_last[7:0];
  assign bank      = bank_override ? bank_value : bank_code;
  assign trim      = trim_override ? trim_value : trim_code;

  // ---------------------------------------------------------------- sequencer tables
  function automatic logic [2:0] phase_of(input state_t s);
    case (s)
      S_OFF:                               return 3'd0;
      S_BIAS, S_VCO:                       return 3'd1;
      S_SEARCH:                            return 3'd2;
      S_PUMP, S_LOCK, S_RETRY:             return 3'd3;
      S_TRIM:                              return 3'd4;
      S_READY:                             return 3'd5;
      S_KEEP, S_STANDBY, S_WAKE_VCO,
      S_WAKE_LOCK:                         return 3'd6;
      default:                             return 3'd7;
    endcase
  endfunction

  // bias_en, vco_en, preset, cp_en, div_rst, pfd_rst, mon_en
  function automatic logic [6:0] drive(input state_t s);
    case (s)
      S_BIAS:      return 7'b1000110;
      S_VCO:       return 7'b1110110;
      S_SEARCH:    return 7'b1110010;
      S_PUMP:      return 7'b1101110;
      S_LOCK:      return 7'b1101000;
      S_RETRY:     return 7'b1110110;
      S_TRIM:      return 7'b1101000;
      S_READY:     return 7'b1101000;
      S_KEEP:      return 7'b1101001;
      S_STANDBY:   return 7'b1010110;
      S_WAKE_VCO:  return 7'b1111110;
      S_WAKE_LOCK: return 7'b1101000;
      S_FAIL:      return 7'b1110110;
      default:     return 7'b0000110;
    endcase
  endfunction

  function automatic int wait_of(input state_t s);
    case (s)
      S_BIAS:                          return BIAS_WAIT_CYCLES;
      S_VCO, S_RETRY:                  return VCO_WAIT_CYCLES;
      S_WAKE_VCO:                      return VCO_WAIT_CYCLES > PUMP_WAIT_CYCLES ?
                                              VCO_WAIT_CYCLES : PUMP_WAIT_CYCLES;
      S_SEARCH:                        return STEP_WAIT_CYCLES;
      S_PUMP:                          return PUMP_WAIT_CYCLES;
      S_LOCK:                          return LOCK_TIMEOUT_CYCLES;
      S_TRIM:                          return IQ_SETTLE_CYCLES;
      S_KEEP:                          return MONITOR_START_CYCLES + MONITOR_WAIT_CYCLES + SYNC_STAGES;
      S_WAKE_LOCK:                     return WAKE_TIMEOUT_CYCLES;
      default:                         return 1;
    endcase
  endfunction

  assign loop_closed = state == S_LOCK || state == S_TRIM || state == S_READY ||
                       state == S_KEEP || state == S_WAKE_LOCK;
  assign timer_done  = timer == 0;
  assign phase       = phase_of(state);

  // ---------------------------------------------------------------- bank search pick
  // After the last bit the count of the last trial code decides between that
  // code and its neighbour on the target's side, using the nominal step. A
  // count equal to the target gives no side, so it ends the search on the
  // trial code, and a retry then takes the next higher code.
  logic [1:0]           search_bit;
  logic                 search_last, fast, tie;
  int                   offset, residue;
  logic                 neighbour_valid, move, pick_fail;
  logic [BANK_BITS-1:0] neighbour, bit_mask, tie_other;
  logic [BANK_BITS-1:0] other_code;
  logic                 other_valid, retried;

  assign bit_mask        = BANK_BITS'(1) << search_bit;
  assign fast            = int'(count_last) > TARGET_COUNT;
  assign tie             = int'(count_last) == TARGET_COUNT;
  assign search_last     = state == S_SEARCH && search_measure && window_done && (search_bit == 0 || tie);
  assign offset          = fast ? int'(count_last) - TARGET_COUNT : TARGET_COUNT - int'(count_last);
  assign neighbour_valid = !tie && (fast ? bank_code != '1 : bank_code != '0);
  assign neighbour       = fast ? bank_code + 1'b1 : bank_code - 1'b1;
  assign move            = neighbour_valid && 2 * offset > STEP_COUNTS;
  assign residue         = !move ? offset :
                           offset > STEP_COUNTS ? offset - STEP_COUNTS : STEP_COUNTS - offset;
  assign pick_fail       = 5 * residue > 3 * STEP_COUNTS;
  assign tie_other       = bank_code != '1 ? bank_code + 1'b1 : bank_code - 1'b1;

  // ---------------------------------------------------------------- I/Q and kept-code searches
  trim_step_t           trim_step;
  logic [2:0]           trim_bit;
  logic                 trim_run, trim_last, trim_down, trim_fail;
  logic [TRIM_BITS-1:0] trim_mask, trim_decided, trim_first;
  logic [KEEP_STEP_BITS-1:0] keep_bit;
  logic                 keep_last;
  logic [KEEP_BITS-1:0] keep_mask;

  assign trim_mask    = TRIM_BITS'(1) << trim_bit;
  assign trim_down    = cmp_now ^ chop;
  assign trim_decided = trim_down ? trim_code & ~trim_mask : trim_code;
  assign trim_last    = state == S_TRIM && trim_step == T_WAIT && timer_done && trim_bit == 0 && trim_run;
  assign trim_fail    = trim_first == '0 || trim_first == '1 || trim_decided == '0 || trim_decided == '1;

  assign keep_mask    = KEEP_BITS'(1) << keep_bit;
  assign keep_last    = state == S_KEEP && timer_done && keep_bit == 0;

  // ---------------------------------------------------------------- sequencer
  logic standby_request;

  assign standby_request = standby_pin || standby_bit;

  always_comb begin
    target = state;
    case (state)
      S_OFF:       if (enable) target = S_BIAS;
      S_BIAS:      if (timer_done) target = S_VCO;
      S_VCO:
        if (timer_done && bank_override)  target = S_PUMP;
        else if (timer_done)              target = S_SEARCH;
      S_SEARCH:
        if (search_last && pick_fail)     target = S_FAIL;
        else if (search_last)             target = S_PUMP;
      S_PUMP:      if (timer_done) target = S_LOCK;
      S_LOCK:
        if (locked && trim_override)      target = S_READY;
        else if (locked)                  target = S_TRIM;
        else if (timer_done && !bank_override && other_valid && !retried)
                                          target = S_RETRY;
        else if (timer_done && !bank_override)
                                          target = S_FAIL;
      S_RETRY:     if (timer_done) target = S_PUMP;
      S_TRIM:      if (trim_last) target = S_READY;
      S_READY:     if (standby_request) target = S_KEEP;
      S_KEEP:      if (keep_last) target = S_STANDBY;
      S_STANDBY:   if (!standby_request) target = S_WAKE_VCO;
      S_WAKE_VCO:  if (timer_done) target = S_WAKE_LOCK;
      S_WAKE_LOCK:
        if (locked)                       target = S_READY;
        else if (timer_done)              target = S_BIAS;
      default: ;
    endcase
    if (!enable || restart) target = S_OFF;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state          <= S_OFF;
      {bias_en, vco_en, preset, cp_en, div_rst, pfd_rst, mon_en} <= drive(S_OFF);
      timer          <= '0;
      bank_code      <= BANK_MID;
      search_bit     <= '0;
      search_measure <= 1'b0;
      other_code     <= '0;
      other_valid    <= 1'b0;
      retried        <= 1'b0;
      trim_code      <= TRIM_MID;
      trim_first     <= TRIM_MID;
      trim_step      <= T_SETTLE;
      trim_bit       <= '0;
      trim_run       <= 1'b0;
      chop           <= 1'b0;
      strobe         <= 1'b0;
      keep           <= KEEP_START;
      keep_bit       <= '0;
      search_fail    <= 1'b0;
      cal_fail       <= 1'b0;
      wake_fallback  <= 1'b0;
    end else begin
      state  <= target;
      {bias_en, vco_en, preset, cp_en, div_rst, pfd_rst, mon_en} <= drive(target);
      if (monitor_lock) mon_en <= 1'b1;
      strobe <= 1'b0;

      // taps of the rail check
      // keep moves to the low tap one cycle after the entry, so that it never
      // changes on the edge where preset lets go of vctrl.
      if (monitor_lock && target == state) keep <= rail_next == R_HIGH ? RAIL_HIGH : RAIL_LOW;

      if (target != state)   timer <= TIMER_BITS'(wait_of(target) - 1);
      else if (!timer_done)  timer <= timer - 1'b1;

      // cold start
      if (target == S_BIAS && target != state) begin
        bank_code     <= BANK_MID;
        keep          <= KEEP_START;
        trim_code     <= TRIM_MID;
        chop          <= 1'b0;
        retried       <= 1'b0;
        other_valid   <= 1'b0;
        search_fail   <= 1'b0;
        cal_fail      <= 1'b0;
        wake_fallback <= state == S_WAKE_LOCK;
      end

      if (target != S_OFF) begin
        case (state)
          // bank search
          S_VCO:
            if (target == S_SEARCH) begin
              bank_code      <= BANK_MID;
              search_bit     <= 2'(BANK_BITS - 1);
              search_measure <= 1'b0;
            end
          S_SEARCH:
            if (!search_measure) begin
              if (timer_done) search_measure <= 1'b1;
            end else if (window_done) begin
              search_measure <= 1'b0;
              if (search_bit != 0 && !tie) begin
                bank_code  <= (fast ? bank_code : bank_code & ~bit_mask) | (bit_mask >> 1);
                search_bit <= search_bit - 1'b1;
                timer      <= TIMER_BITS'(STEP_WAIT_CYCLES - 1);
              end else begin
                bank_code   <= move ? neighbour : bank_code;
                other_code  <= tie ? tie_other : move ? bank_code : neighbour;
                other_valid <= tie || neighbour_valid;
                search_fail <= pick_fail;
              end
            end

          // second bracketing code after a lock time-out
          S_LOCK:
            if (target == S_RETRY) begin
              bank_code <= other_code;
              retried   <= 1'b1;
              keep      <= KEEP_START;
            end else if (target == S_FAIL) begin
              search_fail <= 1'b1;
              keep        <= KEEP_START;
            end

          // I/Q search, once straight and once chopped
          S_TRIM:
            case (trim_step)
              T_SETTLE:
                if (timer_done) begin
                  trim_step <= T_STROBE;
                  strobe    <= 1'b1;
                end
              T_STROBE: begin
                trim_step <= T_WAIT;
                timer     <= TIMER_BITS'(SYNC_STAGES - 1);
              end
              default:
                if (timer_done) begin
                  trim_step <= T_SETTLE;
                  if (trim_bit != 0) begin
                    trim_code <= trim_decided | (trim_mask >> 1);
                    trim_bit  <= trim_bit - 1'b1;
                    timer     <= TIMER_BITS'(IQ_SETTLE_CYCLES - 1);
                  end else if (!trim_run) begin
                    trim_first <= trim_decided;
                    trim_run   <= 1'b1;
                    chop       <= 1'b1;
                    trim_code  <= TRIM_MID;
                    trim_bit   <= 3'(TRIM_BITS - 1);
                    timer      <= TIMER_BITS'(IQ_SETTLE_CYCLES - 1);
                  end else begin
                    trim_code <= trim_fail ? TRIM_MID :
                                 TRIM_BITS'(({1'b0, trim_first} + {1'b0, trim_decided} + 1'b1) >> 1);
                    cal_fail  <= trim_fail;
                    chop      <= 1'b0;
                  end
                end
            endcase

          // kept code of vctrl before standby
          S_KEEP:
            if (timer_done) begin
              if (keep_bit != 0) begin
                keep     <= (above_now ? keep : keep & ~keep_mask) | (keep_mask >> 1);
                keep_bit <= keep_bit - 1'b1;
                timer    <= TIMER_BITS'(MONITOR_WAIT_CYCLES + SYNC_STAGES - 1);
              end else
                keep <= above_now ? keep : keep & ~keep_mask;
            end

          default: ;
        endcase
      end

      // search entries
      if (target == S_TRIM && target != state) begin
        trim_code <= TRIM_MID;
        trim_step <= T_SETTLE;
        trim_bit  <= 3'(TRIM_BITS - 1);
        trim_run  <= 1'b0;
        chop      <= 1'b0;
      end
      if (target == S_KEEP && target != state) begin
        keep     <= KEEP_HALF;
        keep_bit <= KEEP_STEP_BITS'(KEEP_BITS - 1);
      end
      if (target == S_OFF) chop <= 1'b0;
    end

endmodule
