/* ------------------------------------------------------------------
 * hardix.h  Training library of the Hardix data slice
 * ------------------------------------------------------------------ */
#ifndef HARDIX_H
#define HARDIX_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* ------------------------------------------------------------------
 * Register map
 * ------------------------------------------------------------------ */
#define HARDIX_REG_ID              0x000u
#define HARDIX_REG_CONTROL         0x004u
#define HARDIX_REG_STATUS          0x008u
#define HARDIX_REG_FLAGS           0x00Cu
#define HARDIX_REG_REQUEST         0x010u
#define HARDIX_REG_ACK             0x014u
#define HARDIX_REG_ACK_LIMIT       0x018u
#define HARDIX_REG_MARGIN          0x01Cu
#define HARDIX_REG_PHASE_LIMIT0    0x020u
#define HARDIX_REG_PHASE_LIMIT1    0x024u
#define HARDIX_REG_PHASE_LIMIT2    0x028u
#define HARDIX_REG_CONFIG          0x02Cu
#define HARDIX_REG_CYCLES          0x030u
#define HARDIX_REG_REQUESTS        0x034u
#define HARDIX_REG_BYTE0           0x040u
#define HARDIX_REG_BYTE1           0x044u
#define HARDIX_REG_RANGE0          0x048u
#define HARDIX_REG_RANGE1          0x04Cu
#define HARDIX_REG_TRIM0           0x080u
#define HARDIX_REG_TRIM1           0x084u
#define HARDIX_REG_TRIM2           0x088u
#define HARDIX_REG_TRIM3           0x08Cu
#define HARDIX_REG_TRIM4           0x090u
#define HARDIX_REG_TRIM5           0x094u
#define HARDIX_REG_TRIM6           0x098u
#define HARDIX_REG_TRIM7           0x09Cu
#define HARDIX_REG_TRIM8           0x0A0u

#define HARDIX_IDENTITY            0x48580002u

/* ------------------------------------------------------------------
 * Fields, as bit position and width
 * ------------------------------------------------------------------ */
/* CONTROL */
#define HARDIX_CONTROL_START_SHIFT                0
#define HARDIX_CONTROL_START_WIDTH                1
#define HARDIX_CONTROL_MARGIN_SHIFT               1
#define HARDIX_CONTROL_MARGIN_WIDTH               1

/* STATUS */
#define HARDIX_STATUS_BUSY_SHIFT                  0
#define HARDIX_STATUS_BUSY_WIDTH                  1
#define HARDIX_STATUS_DONE_SHIFT                  1
#define HARDIX_STATUS_DONE_WIDTH                  1
#define HARDIX_STATUS_FAILED_SHIFT                2
#define HARDIX_STATUS_FAILED_WIDTH                1
#define HARDIX_STATUS_MARGIN_FAIL_SHIFT           3
#define HARDIX_STATUS_MARGIN_FAIL_WIDTH           1
#define HARDIX_STATUS_PHASE_SHIFT                 4
#define HARDIX_STATUS_PHASE_WIDTH                 3
#define HARDIX_STATUS_PENDING_SHIFT               8
#define HARDIX_STATUS_PENDING_WIDTH               1

/* FLAGS, one byte's flags at each byte's position */
#define HARDIX_FLAGS_BYTE0_SHIFT                  0
#define HARDIX_FLAGS_BYTE0_WIDTH                  7
#define HARDIX_FLAGS_BYTE1_SHIFT                  8
#define HARDIX_FLAGS_BYTE1_WIDTH                  7
#define HARDIX_FLAGS_OUT_OF_TRIM_RANGE_SHIFT      0
#define HARDIX_FLAGS_OUT_OF_TRIM_RANGE_WIDTH      1
#define HARDIX_FLAGS_NO_EYE_SHIFT                 1
#define HARDIX_FLAGS_NO_EYE_WIDTH                 1
#define HARDIX_FLAGS_NO_VREF_RANGE_SHIFT          2
#define HARDIX_FLAGS_NO_VREF_RANGE_WIDTH          1
#define HARDIX_FLAGS_STROBE_LOST_SHIFT            3
#define HARDIX_FLAGS_STROBE_LOST_WIDTH            1
#define HARDIX_FLAGS_ALIGNMENT_FAILED_SHIFT       4
#define HARDIX_FLAGS_ALIGNMENT_FAILED_WIDTH       1
#define HARDIX_FLAGS_FAR_END_NO_ACK_SHIFT         5
#define HARDIX_FLAGS_FAR_END_NO_ACK_WIDTH         1
#define HARDIX_FLAGS_TIMEOUT_SHIFT                6
#define HARDIX_FLAGS_TIMEOUT_WIDTH                1

/* REQUEST */
#define HARDIX_REQUEST_PATTERN_SHIFT              0
#define HARDIX_REQUEST_PATTERN_WIDTH              2

/* limits */
#define HARDIX_ACK_LIMIT_WORDS_SHIFT              0
#define HARDIX_ACK_LIMIT_WORDS_WIDTH              16
#define HARDIX_MARGIN_CODES_SHIFT                 0
#define HARDIX_MARGIN_CODES_WIDTH                 7
#define HARDIX_PHASE_LIMIT0_OFFSET_CALIBRATION_SHIFT 0
#define HARDIX_PHASE_LIMIT0_OFFSET_CALIBRATION_WIDTH 12
#define HARDIX_PHASE_LIMIT0_EYE_TRAINING_SHIFT    16
#define HARDIX_PHASE_LIMIT0_EYE_TRAINING_WIDTH    12
#define HARDIX_PHASE_LIMIT1_VREF_TRAINING_SHIFT   0
#define HARDIX_PHASE_LIMIT1_VREF_TRAINING_WIDTH   12
#define HARDIX_PHASE_LIMIT1_RE_CENTRING_SHIFT     16
#define HARDIX_PHASE_LIMIT1_RE_CENTRING_WIDTH     12
#define HARDIX_PHASE_LIMIT2_WORD_ALIGNMENT_SHIFT  0
#define HARDIX_PHASE_LIMIT2_WORD_ALIGNMENT_WIDTH  12
#define HARDIX_PHASE_LIMIT2_MARGIN_CHECK_SHIFT    16
#define HARDIX_PHASE_LIMIT2_MARGIN_CHECK_WIDTH    12

/* CONFIG */
#define HARDIX_CONFIG_SWAP0_SHIFT                 0
#define HARDIX_CONFIG_SWAP0_WIDTH                 1
#define HARDIX_CONFIG_SWAP1_SHIFT                 1
#define HARDIX_CONFIG_SWAP1_WIDTH                 1
#define HARDIX_CONFIG_DBI_SHIFT                   2
#define HARDIX_CONFIG_DBI_WIDTH                   1
#define HARDIX_CONFIG_VREF_MIDDLE_SHIFT           8
#define HARDIX_CONFIG_VREF_MIDDLE_WIDTH           5
#define HARDIX_CONFIG_TX_PATTERN_SHIFT            16
#define HARDIX_CONFIG_TX_PATTERN_WIDTH            2

/* results */
#define HARDIX_CYCLES_COUNT_SHIFT                 0
#define HARDIX_CYCLES_COUNT_WIDTH                 24
#define HARDIX_REQUESTS_COUNT_SHIFT               0
#define HARDIX_REQUESTS_COUNT_WIDTH               8
#define HARDIX_BYTE_STROBE_CODE_SHIFT             0
#define HARDIX_BYTE_STROBE_CODE_WIDTH             7
#define HARDIX_BYTE_LADDER_CODE_SHIFT             8
#define HARDIX_BYTE_LADDER_CODE_WIDTH             5
#define HARDIX_BYTE_WORD_ROTATION_SHIFT           16
#define HARDIX_BYTE_WORD_ROTATION_WIDTH           3

/* ------------------------------------------------------------------
 * Codes
 * ------------------------------------------------------------------ */
enum hardix_pattern {
    HARDIX_PATTERN_DATA    = 0,
    HARDIX_PATTERN_STATIC  = 1,
    HARDIX_PATTERN_PRBS7   = 2,
    HARDIX_PATTERN_FRAMING = 3
};

enum hardix_phase {
    HARDIX_PHASE_IDLE        = 0,
    HARDIX_PHASE_CALIBRATION = 1,
    HARDIX_PHASE_EYE         = 2,
    HARDIX_PHASE_VREF        = 3,
    HARDIX_PHASE_CENTRE      = 4,
    HARDIX_PHASE_ALIGNMENT   = 5,
    HARDIX_PHASE_MARGIN      = 6
};

/* Return codes. A run that ends with several flags returns the code of
 * the lowest flag bit set, and the result holds every flag. */
enum hardix_status {
    HARDIX_OK                  = 0,
    HARDIX_OUT_OF_TRIM_RANGE   = 1,
    HARDIX_NO_EYE              = 2,
    HARDIX_NO_VREF_RANGE       = 3,
    HARDIX_STROBE_LOST         = 4,
    HARDIX_ALIGNMENT_FAILED    = 5,
    HARDIX_FAR_END_NO_ACK      = 6,
    HARDIX_TIMEOUT             = 7,
    HARDIX_MARGIN_FAIL         = 8,
    HARDIX_ACCESS_FAILED       = 9,
    HARDIX_POLL_LIMIT          = 10,
    HARDIX_NOT_STARTED         = 11,
    HARDIX_WRONG_IDENTITY      = 12,
    HARDIX_NOT_TRAINED         = 13,
    HARDIX_BAD_ARGUMENT        = 14
};

/* ------------------------------------------------------------------
 * Platform
 * ------------------------------------------------------------------ */
/* One register access: a read fills *value, a write takes it. Returns
 * 0 when the access completed, anything else when it failed (a bus
 * error or PSLVERR). */
typedef int (*hardix_access_fn)(void *context, uint32_t address, uint32_t *value, int write);

/* Drives the slice's reset, asserted when asserted is 1, and holds it
 * long enough for the slice to see it. Returns 0 on success. */
typedef int (*hardix_reset_fn)(void *context, int asserted);

struct hardix_port {
    hardix_access_fn access;
    hardix_reset_fn  reset;      /* may be 0 for the far die */
    void            *context;
};

/* ------------------------------------------------------------------
 * Settings and results
 * ------------------------------------------------------------------ */
/* Retraining steps: the smallest over the four corners of the model
 * bench runs that wrote the committed lane tables (Hardix model,
 * Section 6). Slow_cold leaves no whole 5 mV supply step, so every
 * supply change is taken as due. */
#define HARDIX_RETRAIN_SUPPLY_MV       0
#define HARDIX_RETRAIN_TEMPERATURE_C   10

/* STATUS reads allowed in one run. A read takes at least two word
 * cycles, and the reset phase limits with three acknowledge limits
 * add to under 40000 word cycles. */
#define HARDIX_POLL_LIMIT_DEFAULT      100000u

/* STATUS reads after a start that may still show the previous run */
#define HARDIX_START_POLLS             8u

struct hardix_settings {
    uint16_t ack_limit;              /* word cycles */
    uint8_t  margin_codes;           /* strobe codes */
    uint16_t phase_limit[6];         /* units of 16 word cycles, 0 is off */
    uint8_t  vref_middle;            /* ladder code of eye training */
    uint8_t  swap;                   /* bit per byte */
    uint8_t  dbi;
    uint32_t poll_limit;
    int      retrain_supply_mv;
    int      retrain_temperature_c;
};

struct hardix_result {
    int      status;                 /* the call's return code */
    uint32_t polls;                  /* STATUS reads of the run */
    uint32_t requests_served;
    uint8_t  phases_seen;            /* bit per phase code seen busy */
    uint8_t  phase;                  /* phase where a failed run stopped */
    uint8_t  failed;
    uint8_t  margin_fail;
    uint8_t  retrained;              /* hardix_retrain ran a training */
    uint8_t  flags[2];
    uint8_t  strobe[2];
    uint8_t  vref[2];
    uint8_t  rotation[2];
    uint8_t  swap[2];
    uint32_t range_mask[2];
    uint8_t  trim[2][9][2];          /* byte, wire (8 is DBI), half R/F */
    uint32_t cycles;
    uint32_t requests;
};

struct hardix_link {
    struct hardix_port     slice;
    struct hardix_port     far;
    struct hardix_settings settings;
    int                    in_reset;
    int                    trained;
    int                    supply_mv;      /* at the last training */
    int                    temperature_c;
};

/* ------------------------------------------------------------------
 * Calls
 * ------------------------------------------------------------------ */
void        hardix_defaults(struct hardix_settings *settings);
int         hardix_open(struct hardix_link *link, const struct hardix_port *slice,
                        const struct hardix_port *far, const struct hardix_settings *settings);
int         hardix_train(struct hardix_link *link, int supply_mv, int temperature_c,
                         struct hardix_result *result);
int         hardix_margin_check(struct hardix_link *link, struct hardix_result *result);
int         hardix_retrain_due(const struct hardix_link *link, int supply_mv, int temperature_c);
int         hardix_retrain(struct hardix_link *link, int supply_mv, int temperature_c,
                           struct hardix_result *result);
int         hardix_hold_reset(struct hardix_link *link);
const char *hardix_status_name(int status);

#ifdef __cplusplus
}
#endif

#endif
