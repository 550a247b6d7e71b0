/* Generated from sw/ring_multiplier_regs.toml by python3 sw/generate_regs.py.
   Do not edit: change the description and run the command again. */

#ifndef RING_MULTIPLIER_REGS_H
#define RING_MULTIPLIER_REGS_H

/* CTRL, control */
#define RM_CTRL_OFFSET                       0x00u
#define RM_CTRL_RESET                        0x00000000u
/* enable: rw, starts the sequence when set, returns it to OFF when cleared */
#define RM_CTRL_ENABLE_SHIFT                 0u
#define RM_CTRL_ENABLE_WIDTH                 1u
#define RM_CTRL_ENABLE_MASK                  0x00000001u
#define RM_CTRL_ENABLE_RESET                 0x0u
/* restart: wo, writing 1 restarts the sequence from BIAS */
#define RM_CTRL_RESTART_SHIFT                1u
#define RM_CTRL_RESTART_WIDTH                1u
#define RM_CTRL_RESTART_MASK                 0x00000002u
#define RM_CTRL_RESTART_RESET                0x0u
/* manual_code: rw, the DAC takes CODE and the loop is off */
#define RM_CTRL_MANUAL_CODE_SHIFT            2u
#define RM_CTRL_MANUAL_CODE_WIDTH            1u
#define RM_CTRL_MANUAL_CODE_MASK             0x00000004u
#define RM_CTRL_MANUAL_CODE_RESET            0x0u

/* RATIO, divide ratio */
#define RM_RATIO_OFFSET                      0x04u
#define RM_RATIO_RESET                       0x00000008u
/* n: rw, N, 5 to 9; a word outside that range is refused with PSLVERR */
#define RM_RATIO_N_SHIFT                     0u
#define RM_RATIO_N_WIDTH                     4u
#define RM_RATIO_N_MASK                      0x0000000Fu
#define RM_RATIO_N_RESET                     0x8u
#define RM_RATIO_N_MIN                       5u
#define RM_RATIO_N_MAX                       9u

/* TRIM, bandgap trim */
#define RM_TRIM_OFFSET                       0x08u
#define RM_TRIM_RESET                        0x00000008u
/* ntat_trim: rw, NTAT current trim, set from test data */
#define RM_TRIM_NTAT_TRIM_SHIFT              0u
#define RM_TRIM_NTAT_TRIM_WIDTH              4u
#define RM_TRIM_NTAT_TRIM_MASK               0x0000000Fu
#define RM_TRIM_NTAT_TRIM_RESET              0x8u

/* TRACK, tracking loop */
#define RM_TRACK_OFFSET                      0x0Cu
#define RM_TRACK_RESET                       0x00000000u
/* gain: rw, tracking step 2^-(gain+3) LSB, at most 1/32 LSB */
#define RM_TRACK_GAIN_SHIFT                  0u
#define RM_TRACK_GAIN_WIDTH                  3u
#define RM_TRACK_GAIN_MASK                   0x00000007u
#define RM_TRACK_GAIN_RESET                  0x0u
/* freeze: rw, holds the tracked code */
#define RM_TRACK_FREEZE_SHIFT                4u
#define RM_TRACK_FREEZE_WIDTH                1u
#define RM_TRACK_FREEZE_MASK                 0x00000010u
#define RM_TRACK_FREEZE_RESET                0x0u

/* CODE, DAC code */
#define RM_CODE_OFFSET                       0x10u
#define RM_CODE_RESET                        0x00000000u
/* code: rw, volatile, reads the DAC code in use, a write sets the manual code */
#define RM_CODE_CODE_SHIFT                   0u
#define RM_CODE_CODE_WIDTH                   12u
#define RM_CODE_CODE_MASK                    0x00000FFFu
#define RM_CODE_CODE_RESET                   0x0u

/* STATUS, status */
#define RM_STATUS_OFFSET                     0x14u
#define RM_STATUS_RESET                      0x00000000u
/* state: ro, volatile, sequencer state */
#define RM_STATUS_STATE_SHIFT                0u
#define RM_STATUS_STATE_WIDTH                3u
#define RM_STATUS_STATE_MASK                 0x00000007u
#define RM_STATUS_STATE_RESET                0x0u
#define RM_STATUS_STATE_OFF                  0u
#define RM_STATUS_STATE_BIAS                 1u
#define RM_STATUS_STATE_SEARCH               2u
#define RM_STATUS_STATE_INJECT               3u
#define RM_STATUS_STATE_TRACK                4u
#define RM_STATUS_STATE_MANUAL               5u
#define RM_STATUS_STATE_FAIL                 6u
/* locked: ro, volatile, lock detector reports lock */
#define RM_STATUS_LOCKED_SHIFT               3u
#define RM_STATUS_LOCKED_WIDTH               1u
#define RM_STATUS_LOCKED_MASK                0x00000008u
#define RM_STATUS_LOCKED_RESET               0x0u
/* lost_lock: w1c, volatile, lock was lost or the reference stopped, sticky */
#define RM_STATUS_LOST_LOCK_SHIFT            4u
#define RM_STATUS_LOST_LOCK_WIDTH            1u
#define RM_STATUS_LOST_LOCK_MASK             0x00000010u
#define RM_STATUS_LOST_LOCK_RESET            0x0u
/* cal_fail: ro, volatile, the code search found no code */
#define RM_STATUS_CAL_FAIL_SHIFT             5u
#define RM_STATUS_CAL_FAIL_WIDTH             1u
#define RM_STATUS_CAL_FAIL_MASK              0x00000020u
#define RM_STATUS_CAL_FAIL_RESET             0x0u
/* bias_timeout: ro, volatile, the readies did not hold within 1000 reference cycles */
#define RM_STATUS_BIAS_TIMEOUT_SHIFT         6u
#define RM_STATUS_BIAS_TIMEOUT_WIDTH         1u
#define RM_STATUS_BIAS_TIMEOUT_MASK          0x00000040u
#define RM_STATUS_BIAS_TIMEOUT_RESET         0x0u

/* ID, identification */
#define RM_ID_OFFSET                         0x18u
#define RM_ID_RESET                          0x524D0100u
/* value: ro, fixed identification value */
#define RM_ID_VALUE_SHIFT                    0u
#define RM_ID_VALUE_WIDTH                    32u
#define RM_ID_VALUE_MASK                     0xFFFFFFFFu
#define RM_ID_VALUE_RESET                    0x524D0100u

#endif
